# What changed in the committed Liberty since 349068d

Made by `python3 -m plankstack.libchanges 349068d --write` from the files at 349068d (`git show`) and
the files now in cells/ (sha256 of them all, in name order: 74ae04ec824a8d4e).
Per cell, each entry type's largest relative change over every corner, arc and table
point, where it stands, and the largest absolute change (in the entry's unit).
The time steps of every table run changed to error-controlled steps under tight
tolerances (`characterise.STEP_LAW`); the sequential cells' bisections start from the
committed figures (the same result); nothing else of the decks changed.

## pl_fill_1

No measured figure changed.

## pl_inv_4

| entry | largest change | where | before | now | largest absolute change |
|---|---:|---|---:|---:|---:|
| capacitance | 0.00724 % | tt_025C_1v80/cell(pl_inv_4)/pin(A) | 0.00812432 | 0.00812491 | 5.88e-07 pF |
| cell_fall | 0.377 % | tt_025C_1v80/cell(pl_inv_4)/pin(Y)/timing[related_pin A, timing_type combinational]/cell_fall at 1.5 ns, 0.008 pF | 0.00789985 | 0.00787006 | 4.27e-05 ns |
| cell_leakage_power | 0 % | ff_n40C_1v95/cell(pl_inv_4) | 0.00668589 | 0.00668589 | 0 nW |
| cell_rise | 0.0472 % | tt_025C_1v80/cell(pl_inv_4)/pin(Y)/timing[related_pin A, timing_type combinational]/cell_rise at 0.01 ns, 0.0005 pF | 0.0225529 | 0.0225423 | 4.13e-05 ns |
| fall_capacitance | 0.0215 % | ff_n40C_1v95/cell(pl_inv_4)/pin(A) | 0.00806161 | 0.00806334 | 1.73e-06 pF |
| fall_power | 0.128 % | tt_025C_1v80/cell(pl_inv_4)/pin(Y)/internal_power[related_pin A]/fall_power at 1.5 ns, 0.002 pF | -0.00132455 | -0.00132624 | 9.81e-06 pJ |
| fall_transition | 0.104 % | ff_n40C_1v95/cell(pl_inv_4)/pin(Y)/timing[related_pin A, timing_type combinational]/fall_transition at 0.5 ns, 0.0005 pF | 0.0496921 | 0.0497438 | 7.98e-05 ns |
| leakage_power | 0 % | ff_n40C_1v95/cell(pl_inv_4)/leakage_power[when !A] | 6.18235e-05 | 6.18235e-05 | 0 nW |
| max_capacitance | 0.000609 % | tt_025C_1v80/cell(pl_inv_4)/pin(Y) | 0.492808 | 0.492811 | 3e-06 pF |
| rise_capacitance | 0.0182 % | ff_n40C_1v95/cell(pl_inv_4)/pin(A) | 0.008784 | 0.00878241 | 1.59e-06 pF |
| rise_power | 0.0608 % | tt_025C_1v80/cell(pl_inv_4)/pin(Y)/internal_power[related_pin A]/rise_power at 0.04 ns, 0.002 pF | 0.025457 | 0.0254725 | 3.7e-05 pJ |
| rise_transition | 0.0593 % | ss_100C_1v60/cell(pl_inv_4)/pin(Y)/timing[related_pin A, timing_type combinational]/rise_transition at 0.15 ns, 0.002 pF | 0.0443613 | 0.0443876 | 5.01e-05 ns |

## pl_nand4_4

| entry | largest change | where | before | now | largest absolute change |
|---|---:|---|---:|---:|---:|
| capacitance | 0.0248 % | tt_025C_1v80/cell(pl_nand4_4)/pin(D) | 0.00433652 | 0.00433544 | 1.08e-06 pF |
| cell_fall | 0.369 % | ff_n40C_1v95/cell(pl_nand4_4)/pin(Y)/timing[related_pin B, when A&C&D, timing_type combinational]/cell_fall at 1.5 ns, 0.0005 pF | 0.00429281 | 0.00427697 | 8.68e-05 ns |
| cell_leakage_power | 0 % | ff_n40C_1v95/cell(pl_nand4_4) | 0.000196296 | 0.000196296 | 0 nW |
| cell_rise | 0.0347 % | ff_n40C_1v95/cell(pl_nand4_4)/pin(Y)/timing[related_pin D, when A&B&C, timing_type combinational]/cell_rise at 0.01 ns, 0.0005 pF | 0.0463631 | 0.0463792 | 8.3e-05 ns |
| fall_capacitance | 0.0258 % | tt_025C_1v80/cell(pl_nand4_4)/pin(D) | 0.00424382 | 0.00424272 | 1.1e-06 pF |
| fall_power | 6.08 % | ff_n40C_1v95/cell(pl_nand4_4)/pin(Y)/internal_power[related_pin C, when A&B&D]/fall_power at 1.5 ns, 0.002 pF | 7.9521e-05 | 7.4685e-05 | 3.57e-05 pJ |
| fall_transition | 0.0555 % | ff_n40C_1v95/cell(pl_nand4_4)/pin(Y)/timing[related_pin D, when A&B&C, timing_type combinational]/fall_transition at 0.01 ns, 0.0005 pF | 0.0313437 | 0.0313263 | 4.78e-05 ns |
| leakage_power | 0 % | ff_n40C_1v95/cell(pl_nand4_4)/leakage_power[when !A&!B&!C&!D] | 3.52033e-09 | 3.52033e-09 | 0 nW |
| max_capacitance | 0.00472 % | ss_100C_1v60/cell(pl_nand4_4)/pin(Y) | 0.105829 | 0.105834 | 6e-06 pF |
| rise_capacitance | 0.0251 % | ss_100C_1v60/cell(pl_nand4_4)/pin(D) | 0.00425185 | 0.00425078 | 1.07e-06 pF |
| rise_power | 0.0868 % | ff_n40C_1v95/cell(pl_nand4_4)/pin(Y)/internal_power[related_pin C, when A&B&D]/rise_power at 0.01 ns, 0.0005 pF | 0.029657 | 0.0296312 | 2.69e-05 pJ |
| rise_transition | 0.078 % | ff_n40C_1v95/cell(pl_nand4_4)/pin(Y)/timing[related_pin D, when A&B&C, timing_type combinational]/rise_transition at 0.04 ns, 0.0005 pF | 0.0424282 | 0.0424613 | 8.91e-05 ns |

## pl_pgen_1

| entry | largest change | where | before | now | largest absolute change |
|---|---:|---|---:|---:|---:|
| capacitance | 0.0311 % | tt_025C_1v80/cell(pl_pgen_1)/pin(CLK) | 0.0066823 | 0.00668438 | 2.08e-06 pF |
| cell_fall | 0.108 % | ff_n40C_1v95/cell(pl_pgen_1)/pin(P)/timing[related_pin CLK, timing_type combinational_fall]/cell_fall at 0.04 ns, 0.128 pF | 0.820338 | 0.821221 | 0.00111 ns |
| cell_leakage_power | 0 % | ff_n40C_1v95/cell(pl_pgen_1) | 0.00277224 | 0.00277224 | 0 nW |
| cell_rise | 0.0423 % | ff_n40C_1v95/cell(pl_pgen_1)/pin(P)/timing[related_pin CLK, timing_type combinational_rise]/cell_rise at 1.5 ns, 0.128 pF | 0.614328 | 0.614068 | 0.000451 ns |
| fall_capacitance | 0.0699 % | ss_100C_1v60/cell(pl_pgen_1)/pin(CLK) | 0.00618329 | 0.00618761 | 4.32e-06 pF |
| fall_constraint | 0.14 % | ff_n40C_1v95/cell(pl_pgen_1)/pin(CLK)/timing[related_pin CLK, timing_type min_pulse_width]/fall_constraint at 0.01 ns | 0.696039 | 0.695063 | 0.00098 ns |
| fall_power | 0.0584 % | tt_025C_1v80/cell(pl_pgen_1)/pin(P)/internal_power[related_pin CLK]/fall_power at 0.04 ns, 0.008 pF | 0.00391374 | 0.00391145 | 2.12e-05 pJ |
| fall_transition | 0.0285 % | tt_025C_1v80/cell(pl_pgen_1)/pin(P)/timing[related_pin CLK, timing_type combinational_fall]/fall_transition at 0.5 ns, 0.008 pF | 0.0548357 | 0.0548201 | 7.96e-05 ns |
| leakage_power | 0 % | ff_n40C_1v95/cell(pl_pgen_1)/leakage_power[when !CLK] | 0.00201812 | 0.00201812 | 0 nW |
| max_capacitance | 0 % | ff_n40C_1v95/cell(pl_pgen_1)/pin(P) | 0.049625 | 0.049625 | 0 pF |
| rise_capacitance | 0.0087 % | ss_100C_1v60/cell(pl_pgen_1)/pin(CLK) | 0.00678816 | 0.00678757 | 5.91e-07 pF |
| rise_constraint | 0.131 % | tt_025C_1v80/cell(pl_pgen_1)/pin(CLK)/timing[related_pin CLK, timing_type min_pulse_width]/rise_constraint at 0.15 ns | 0.744893 | 0.743917 | 0.000977 ns |
| rise_power | 0.0304 % | ff_n40C_1v95/cell(pl_pgen_1)/pin(P)/internal_power[related_pin CLK]/rise_power at 0.01 ns, 0.002 pF | 0.0931295 | 0.0931012 | 8.62e-05 pJ |
| rise_transition | 0.167 % | ff_n40C_1v95/cell(pl_pgen_1)/pin(P)/timing[related_pin CLK, timing_type combinational_rise]/rise_transition at 0.5 ns, 0.0005 pF | 0.0383678 | 0.0384317 | 0.000293 ns |

## pl_plat_2

| entry | largest change | where | before | now | largest absolute change |
|---|---:|---|---:|---:|---:|
| capacitance | 0.0189 % | tt_025C_1v80/cell(pl_plat_2)/pin(D) | 0.0128837 | 0.0128812 | 2.68e-06 pF |
| cell_fall | 0.037 % | ff_n40C_1v95/cell(pl_plat_2)/pin(Q)/timing[related_pin P, timing_type rising_edge]/cell_fall at 0.5 ns, 0.0005 pF | 0.338539 | 0.338414 | 0.00024 ns |
| cell_leakage_power | 0 % | ff_n40C_1v95/cell(pl_plat_2) | 0.000689475 | 0.000689475 | 0 nW |
| cell_rise | 0.0423 % | ff_n40C_1v95/cell(pl_plat_2)/pin(Q)/timing[related_pin P, timing_type rising_edge]/cell_rise at 0.01 ns, 0.0005 pF | 0.189282 | 0.189202 | 0.000124 ns |
| fall_capacitance | 0.0615 % | ss_100C_1v60/cell(pl_plat_2)/pin(D) | 0.0105891 | 0.0105826 | 6.73e-06 pF |
| fall_constraint | 0.729 % | ff_n40C_1v95/cell(pl_plat_2)/pin(D)/timing[related_pin P, timing_type hold_falling]/fall_constraint at 0.04 ns, 0.04 pF | -0.0816494 | -0.0822447 | 0.000825 ns |
| fall_power | 0.667 % | ff_n40C_1v95/cell(pl_plat_2)/pin(Q)/internal_power[related_pin D]/fall_power at 0.04 ns, 0.032 pF | 0.00313236 | 0.00315325 | 5.06e-05 pJ |
| fall_transition | 0.0498 % | ss_100C_1v60/cell(pl_plat_2)/pin(Q)/timing[related_pin P, timing_type rising_edge]/fall_transition at 1.5 ns, 0.002 pF | 0.0757176 | 0.0757554 | 6.43e-05 ns |
| leakage_power | 0 % | ff_n40C_1v95/cell(pl_plat_2)/leakage_power[when !D&!P&!Q] | 0.00157295 | 0.00157295 | 0 nW |
| max_capacitance | 0.00785 % | ss_100C_1v60/cell(pl_plat_2)/pin(Q) | 0.114716 | 0.114707 | 9e-06 pF |
| rise_capacitance | 0.0253 % | ss_100C_1v60/cell(pl_plat_2)/pin(D) | 0.0104406 | 0.0104432 | 2.64e-06 pF |
| rise_constraint | 0.843 % | ff_n40C_1v95/cell(pl_plat_2)/pin(D)/timing[related_pin P, timing_type hold_falling]/rise_constraint at 0.04 ns, 0.01 pF | -0.0592827 | -0.0597823 | 0.00155 ns |
| rise_power | 0.503 % | ff_n40C_1v95/cell(pl_plat_2)/pin(P)/internal_power/rise_power at 0.5 ns | 0.00234989 | 0.00233807 | 2.02e-05 pJ |
| rise_transition | 0.09 % | ss_100C_1v60/cell(pl_plat_2)/pin(Q)/timing[related_pin P, timing_type rising_edge]/rise_transition at 1.5 ns, 0.002 pF | 0.0745914 | 0.0746585 | 0.000126 ns |

## pl_tap_1

No measured figure changed.

## pl_tgmux2_2

| entry | largest change | where | before | now | largest absolute change |
|---|---:|---|---:|---:|---:|
| capacitance | 0.0128 % | ss_100C_1v60/cell(pl_tgmux2_2)/pin(S) | 0.00618943 | 0.00619022 | 7.92e-07 pF |
| cell_fall | 0.572 % | ff_n40C_1v95/cell(pl_tgmux2_2)/pin(Y)/timing[related_pin A1, when !A0&S, timing_type combinational]/cell_fall at 1.5 ns, 0.0005 pF | 0.00289651 | 0.00287994 | 8.13e-05 ns |
| cell_leakage_power | 0 % | ff_n40C_1v95/cell(pl_tgmux2_2) | 0.000160469 | 0.000160469 | 0 nW |
| cell_rise | 0.0179 % | tt_025C_1v80/cell(pl_tgmux2_2)/pin(Y)/timing[related_pin S, when !A0&A1, timing_type combinational]/cell_rise at 0.04 ns, 0.0005 pF | 0.307491 | 0.307436 | 8.27e-05 ns |
| fall_capacitance | 0.0259 % | ss_100C_1v60/cell(pl_tgmux2_2)/pin(S) | 0.00614168 | 0.00614328 | 1.59e-06 pF |
| fall_power | 2.79 % | ff_n40C_1v95/cell(pl_tgmux2_2)/pin(Y)/internal_power[related_pin S, when A0&!A1]/fall_power at 0.15 ns, 0.008 pF | -0.000231328 | -0.000237783 | 1.76e-05 pJ |
| fall_transition | 0.0221 % | ss_100C_1v60/cell(pl_tgmux2_2)/pin(Y)/timing[related_pin A0, when !A1&!S, timing_type combinational]/fall_transition at 1.5 ns, 0.0005 pF | 0.292061 | 0.292125 | 6.44e-05 ns |
| leakage_power | 0 % | ff_n40C_1v95/cell(pl_tgmux2_2)/leakage_power[when !A0&!A1&!S] | 1.0624e-07 | 1.0624e-07 | 0 nW |
| max_capacitance | 0.0006 % | tt_025C_1v80/cell(pl_tgmux2_2)/pin(Y) | 0.166787 | 0.166786 | 1e-06 pF |
| rise_capacitance | 0.0079 % | ss_100C_1v60/cell(pl_tgmux2_2)/pin(A0) | 0.00697894 | 0.00697949 | 5.51e-07 pF |
| rise_power | 0.0553 % | ss_100C_1v60/cell(pl_tgmux2_2)/pin(Y)/internal_power[related_pin S, when A0&!A1]/rise_power at 0.01 ns, 0.0005 pF | 0.0188078 | 0.0187974 | 2.92e-05 pJ |
| rise_transition | 0.0344 % | tt_025C_1v80/cell(pl_tgmux2_2)/pin(Y)/timing[related_pin S, when A0&!A1, timing_type combinational]/rise_transition at 0.5 ns, 0.0005 pF | 0.0533516 | 0.05337 | 5e-05 ns |

