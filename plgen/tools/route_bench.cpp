// route_bench: how the router's time grows with the problem. Not a test: it prints, for
// generated cases of growing size, the nets routed, the rip-ups, the grid, the total
// path cost and the wall time of Router::route.
//   route_bench RULES [CASES]     (default 6 cases: 4, 8, 16, 32, 64, 128 nets)
// Each case: nets of two or three li1 pads at points of a lattice (every second column
// and every third row, so that no two pads break a rule), drawn from a fixed seed: a
// net's first pad anywhere, its others within three lattice steps of it (local nets, as
// in a cell or a tile: the wiring per um2 stays the same as the area grows with the net
// count, about four lattice points per pad); li1 and met1.
#include <algorithm>
#include <chrono>
#include <cstdint>
#include <cstdio>
#include <iostream>
#include <set>
#include <string>

#include "plgen/layout.hpp"
#include "plgen/router.hpp"

using namespace plgen;

namespace {
// A 64-bit linear congruential generator (Knuth's MMIX constants): the same cases on
// every machine and library, which std::uniform_int_distribution does not promise.
struct Lcg {
  std::uint64_t s;
  std::uint64_t next() {
    s = s * 6364136223846793005ULL + 1442695040888963407ULL;
    return s >> 33;
  }
  int below(int n) { return static_cast<int>(next() % static_cast<std::uint64_t>(n)); }
};

RouteProblem make_case(const Router& r, int nets, Lcg& g) {
  const Coord px = r.pitch_x(), py = r.pitch_y();
  // lattice points: x every 2 columns (4 grid steps), y every 3 rows
  int side = 4;
  while (side * side < nets * 3 * 4) side += 2;  // about four lattice points per pad
  const int cols = side, rows = side * 2 / 3;
  RouteProblem p;
  p.area = rect(0, 0, (4 * cols + 4) * px, (3 * rows + 3) * py);
  const Coord w = r.wire_width(RouteLayer::li1);
  const Coord tall = ((r.rules().area_rule("li.6") + w - 1) / w + 1) / 2 * 2;
  std::set<std::pair<int, int>> used;
  for (int n = 0; n < nets; ++n) {
    RouteNet net;
    net.net = "n" + std::to_string(n);
    net.layers = {RouteLayer::li1, RouteLayer::met1};
    net.origin = "bench";
    const int terms = 2 + g.below(2);
    std::pair<int, int> first;
    for (int t = 0; t < terms; ++t) {
      std::pair<int, int> at;
      do {
        if (t == 0)
          at = {1 + g.below(cols), 1 + g.below(rows)};
        else
          at = {std::clamp(first.first - 3 + g.below(7), 1, cols), std::clamp(first.second - 3 + g.below(7), 1, rows)};
      } while (used.count(at));
      if (t == 0) first = at;
      used.insert(at);
      const Coord x = 4 * at.first * px, y = 3 * at.second * py;
      net.terminals.push_back(RouteTerminal{"t" + std::to_string(t), {{Layer::li1, rect(x - w / 2, y - tall / 2, x + w / 2, y + tall / 2)}}});
    }
    p.nets.push_back(net);
  }
  return p;
}
}  // namespace

int main(int argc, char** argv) {
  if (argc < 2 || argc > 3) {
    std::cerr << "usage: route_bench RULES [CASES]\n";
    return 2;
  }
  const auto rt = RuleTable::load(argv[1]);
  if (const std::string why = nokit_reason(rt); !why.empty()) {
    std::cerr << "route_bench: nokit: " << why << "; plgen knows sky130A only\n";
    return 3;
  }
  const int cases = argc == 3 ? std::stoi(argv[2]) : 6;
  const Router r(rt);
  Lcg g{20261217};
  std::printf("%6s %10s %8s %7s %12s %10s %10s\n", "nets", "grid", "routed", "ripups", "ohms", "seconds", "s/net");
  for (int c = 0, nets = 4; c < cases; ++c, nets *= 2) {
    const RouteProblem p = make_case(r, nets, g);
    const long gx = static_cast<long>(bp::delta(p.area, bp::HORIZONTAL) / r.pitch_x()) + 1;
    const long gy = static_cast<long>(bp::delta(p.area, bp::VERTICAL) / r.pitch_y()) + 1;
    const auto t0 = std::chrono::steady_clock::now();
    std::string grid = std::to_string(gx) + "x" + std::to_string(gy);
    try {
      const RouteResult res = r.route(p);
      const double s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
      std::printf("%6d %10s %8d %7d %12.1f %10.3f %10.5f%s\n", nets, grid.c_str(), res.stats.nets_routed,
                  res.stats.ripups, res.stats.ohms, s, s / nets, res.violations.empty() ? "" : "  VIOLATIONS");
    } catch (const RouteError& e) {
      const double s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
      std::printf("%6d %10s %8s %7s %12s %10.3f  unroutable: %s\n", nets, grid.c_str(), "-", "-", "-", s, e.what());
    }
    std::fflush(stdout);
  }
  return 0;
}
