// route_case: the router's congested case written as a Magic cell, for the tests that
// run Magic's drc(full) and the kit's KLayout deck on what the router drew (the
// library's router, and tests/test_router.py's copy built with a patched router). A
// test tool, not part of plgen.
//   route_case RULES OUTDIR
// writes OUTDIR/route_congested.mag and prints, one per line: the router's rows pitch,
// the smallest met1 gap between two nets (um), and every violation plgen's rule check
// finds ("violation RULE: WHERE"). Exit 0 when the check is clean, 1 when it is not
// (the .mag is written either way), 2 on a usage error.
#include <fstream>
#include <iostream>

#include "router_cases.hpp"

using namespace plgen;

int main(int argc, char** argv) {
  if (argc != 3) {
    std::cerr << "usage: route_case RULES OUTDIR\n";
    return 2;
  }
  try {
    const auto rt = RuleTable::load(argv[1]);
    if (const std::string why = nokit_reason(rt); !why.empty()) {
      std::cerr << "route_case: nokit: " << why << "; plgen knows sky130A only\n";
      return 3;
    }
    const Router r(rt);
    const RouteProblem p = test::congested(r);
    const RouteResult res = r.route(p);
    const Layout l = test::layout_of("route_congested", p, res);
    std::ofstream mag(std::string(argv[2]) + "/route_congested.mag");
    write_mag(l, rt, mag);
    if (!mag.flush()) throw RuleError("cannot write route_congested.mag");
    std::cout << "rows_pitch_um " << fmt_um(rt, r.pitch_y()) << "\n";
    std::cout << "min_met1_gap_um " << fmt_um(rt, test::min_met1_gap(l)) << "\n";
    const auto v = check_rules(l, rt);
    for (const auto& x : v) std::cout << "violation " << x.rule << ": " << x.where << "\n";
    return v.empty() ? 0 : 1;
  } catch (const std::exception& e) {
    std::cerr << "route_case: " << e.what() << "\n";
    return 2;
  }
}
