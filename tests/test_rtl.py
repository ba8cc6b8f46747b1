"""pl_bshift8 in RTL (rtl/pl_bshift8.v) against ../shared/spec/macro.md, in Icarus on
the committed vectors tests/cases/bshift8/{directed,random,sleep}.hex
(tests/cases/bshift8/tb_pl_bshift8.v through plankstack.rtlsim).

- The RTL passes every vector of each committed file, and at two other PARK values
  (00 and ff: sleep vectors regenerated at that PARK into tmp), where the committed
  sleep vectors (at the RTL's default PARK) fail.
- The committed vectors are what plankstack.bshift_model writes (`make
  update-rtl-vectors`): a missing or edited file fails; their Y and P are the model's.
- The model (a bit-by-bit loop, parity by counting ones) agrees with the arithmetic
  form ((D << SH) & 0xff, D >> SH, parity of the count of ones) on every D, SH, DIR.
- The vectors cover every SH and DIR and the sleep protocol (bshift_model.coverage),
  and a set without the sleep file does not.
- Damaged copies of the RTL, made in tmp by text edits (each edit asserted to have
  taken), each fail on the committed vectors, in the file named: shift direction
  swapped; a parity bit dropped from P; PARK ignored on sleep (Dq reset to 0); SHq
  not cleared on sleep; capture while SLEEP is high (the registers follow D, SH, DIR
  while asleep); SLEEP rising capturing the inputs instead of parking.
"""
import re

import pytest

from plankstack import bshift_model as bm
from plankstack import rtlsim

COMMITTED = {name: bm.VECTORS / name for name in bm.FILES}
OTHER_PARKS = (0x00, 0xFF)


def committed_vectors():
    return {name: [v for _, v in bm.read_vectors(path)] for name, path in COMMITTED.items()}


# ------------------------------------------------------------------ the RTL on the vectors
@pytest.fixture(scope="module")
def rtl_result(tmp_path_factory):
    return rtlsim.run([bm.RTL], list(COMMITTED.values()), tmp_path_factory.mktemp("rtl"))


@pytest.mark.parametrize("name", bm.FILES)
def test_rtl_passes_every_vector(rtl_result, name):
    got = {f.file: f for f in rtl_result.files}
    res = got[name]
    count = len(bm.read_vectors(COMMITTED[name]))
    assert count > 0
    assert res.vectors == count and res.passed == count and res.failed == 0, \
        "\n".join(str(f) for f in res.failures[:20])


def test_rtl_run_is_ok(rtl_result):
    assert rtl_result.ok and rtl_result.failures == []
    assert rtl_result.passed == sum(len(v) for v in committed_vectors().values())


@pytest.mark.parametrize("park", OTHER_PARKS, ids=lambda p: f"PARK_{p:02x}")
def test_rtl_passes_at_another_park(park, tmp_path):
    assert park != bm.rtl_park()
    vec = tmp_path / "vectors"
    assert set(bm.write(vec, park)) == set(bm.FILES)
    assert (vec / "sleep.hex").read_text() != COMMITTED["sleep.hex"].read_text()
    assert f"// PARK = {park:02x}" in (vec / "sleep.hex").read_text()
    files = [COMMITTED["directed.hex"], COMMITTED["random.hex"], vec / "sleep.hex"]
    res = rtlsim.run([bm.RTL], files, tmp_path / "run", params={"PARK": park})
    assert res.ok, res.summary()
    assert res.passed == sum(len(bm.read_vectors(f)) for f in files)
    # the override reached the RTL: the vectors at the default PARK fail there
    res = rtlsim.run([bm.RTL], [COMMITTED["sleep.hex"]], tmp_path / "run_default", params={"PARK": park})
    assert not res.ok and res.failed > 0


# ------------------------------------------------------------------ the vectors and the model
@pytest.mark.parametrize("name", bm.FILES)
def test_committed_vectors_are_the_generators(name):
    path = COMMITTED[name]
    assert path.is_file(), f"{path.name} missing: make update-rtl-vectors"
    assert path.read_text() == bm.generate()[name], f"{path.name} differs from the generator: make update-rtl-vectors"


def test_golden_refuses_a_missing_or_edited_file(tmp_path):
    assert bm.stale() == []
    assert bm.write(tmp_path) == list(bm.FILES)
    assert bm.stale(tmp_path) == [] and bm.write(tmp_path) == []
    (tmp_path / "random.hex").unlink()
    text = (tmp_path / "directed.hex").read_text()
    edited = text.replace("\n1 a5 0 0 a5 0\n", "\n1 a5 0 0 a5 1\n")
    assert edited != text
    (tmp_path / "directed.hex").write_text(edited)
    assert bm.stale(tmp_path) == ["directed.hex", "random.hex"]
    with pytest.raises(FileNotFoundError):
        rtlsim.run([bm.RTL], [tmp_path / "random.hex"], tmp_path / "run")


def test_sleep_vectors_are_at_the_rtls_park(tmp_path):
    park = bm.rtl_park()
    assert f"// PARK = {park:02x}" in COMMITTED["sleep.hex"].read_text()
    assert not bm.check_expected(committed_vectors()["sleep.hex"], park)
    # the PARK is read from the RTL, not typed again
    copy = tmp_path / "pl_bshift8.v"
    text = bm.RTL.read_text()
    moved = re.sub(r"(parameter\s*\[7:0\]\s*PARK\s*=\s*)8'h[0-9A-Fa-f]+", r"\g<1>8'h3C", text)
    assert moved != text
    copy.write_text(moved)
    assert bm.rtl_park(copy) == 0x3C


@pytest.mark.parametrize("name", bm.FILES)
def test_vectors_hold_the_models_outputs(name):
    vectors = committed_vectors()[name]
    assert vectors
    assert bm.check_expected(vectors, bm.rtl_park()) == []


def test_model_agrees_with_arithmetic():
    checked = 0
    for d in range(256):
        for sh in range(8):
            for dirn in (0, 1):
                y = (d >> sh) if dirn else ((d << sh) & 0xFF)
                assert bm.shift(d, sh, dirn) == y, (d, sh, dirn)
                assert bm.parity(y) == bin(y).count("1") & 1, y
                checked += 1
    assert checked == 256 * 8 * 2


def test_model_refuses_outside_the_protocol():
    m = bm.Macro(0xB2)
    with pytest.raises(ValueError):
        m.apply(bm.OPS["hold"], 0, 0, 0)            # nothing captured yet
    m.apply(bm.OPS["sleep_on"], 0x12, 3, 1)
    assert m.state == (0xB2, 0, 0)
    with pytest.raises(ValueError):
        m.apply(bm.OPS["clock"], 0x12, 3, 1)        # CLK is held at 0 asleep


def test_vectors_cover_every_shift_and_the_sleep_protocol():
    files = committed_vectors()
    park = bm.rtl_park()
    assert bm.coverage(files, park) == []
    ops = {v.op for v in files["sleep.hex"]}
    assert ops == set(bm.OPS.values())
    caps = {(v.sh, v.dir) for v in files["directed.hex"] if v.op == bm.OPS["clock"]}
    assert caps == {(s, d) for s in range(8) for d in (0, 1)}
    no_sleep = {k: v for k, v in files.items() if k != "sleep.hex"}
    problems = bm.coverage(no_sleep, park)
    assert any("SLEEP rising" in p for p in problems) and any("asleep" in p for p in problems)
    only_left = {"x": [v for v in files["directed.hex"] if v.dir == 0 or v.op != bm.OPS["clock"]]}
    assert any("DIR=1" in p for p in bm.coverage(only_left, park))


# ------------------------------------------------------------------ damaged RTL
def _sub(text, old, new, count):
    assert text.count(old) == count, (old, text.count(old))
    return text.replace(old, new)


def _capture_asleep(text):
    anchor = "    // Three stages"
    extra = ("    // damage: the registers follow the inputs while SLEEP is high\n"
             "    always @(D or SH or DIR)\n"
             "        if (SLEEP) begin\n"
             "            dq   <= D;\n"
             "            shq  <= SH;\n"
             "            dirq <= DIR;\n"
             "        end\n\n")
    return _sub(text, anchor, extra + anchor, 1)


DAMAGES = {
    "direction_swapped": (lambda t: _sub(t, "(dirq ? ", "(!dirq ? ", 3), {"directed.hex", "random.hex"}),
    "parity_bit_dropped": (lambda t: _sub(t, "assign P = ^s2;", "assign P = ^s2[6:0];", 1),
                           {"directed.hex", "random.hex"}),
    "park_ignored": (lambda t: _sub(t, "dq   <= PARK;", "dq   <= 8'h00;", 1), {"sleep.hex"}),
    "shq_not_cleared": (lambda t: _sub(t, "shq  <= 3'd0;", "shq  <= shq;", 1), {"sleep.hex"}),
    "capture_while_asleep": (_capture_asleep, {"sleep.hex"}),
    "sleep_rise_captures": (lambda t: _sub(t, "if (SLEEP) begin", "if (1'b0) begin", 1), {"sleep.hex"}),
}


@pytest.mark.parametrize("damage", list(DAMAGES))
def test_damaged_rtl_fails(damage, tmp_path):
    edit, catchers = DAMAGES[damage]
    text = bm.RTL.read_text()
    damaged = edit(text)
    assert damaged != text
    copy = tmp_path / "pl_bshift8.v"
    copy.write_text(damaged)
    res = rtlsim.run([copy], list(COMMITTED.values()), tmp_path / "run")
    assert not res.ok and res.failed > 0
    failing = {f.file for f in res.files if f.failed}
    assert catchers <= failing, (damage, failing)
    # each failure names its file's line, which holds the vector the bench printed
    for f in res.failures[:5]:
        fields = COMMITTED[f.file].read_text().splitlines()[f.line - 1].split()
        assert fields[:4] == [f.fields["op"], f.fields["d"], f.fields["sh"], f.fields["dir"]]
        assert fields[4:] == [f.fields["want_y"], f.fields["want_p"]]
        assert (f.fields["y"], f.fields["p"]) != (f.fields["want_y"], f.fields["want_p"])
