// Unit tests of the maze router (plgen/router.hpp): shortest paths on small grids, a
// detour around a blockage, a layer change, a poly strap, a net that cannot be routed,
// rip-up and reroute and its bound, determinism, and the congested case in which met1
// wires stand exactly at m1.2. (The router with its met1 spacing one step below m1.2,
// a patch tests/test_router.py applies to a copy of the source, is caught there.)
#include <cmath>
#include <iostream>
#include <sstream>

#include "router_cases.hpp"
#include "unit_check.hpp"

using namespace plgen;
using namespace plgen::test;


static bool near(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(1.0, std::fabs(b)); }

static int count(const RouteResult& r, Layer l) {
  int n = 0;
  for (const auto& s : r.shapes) n += s.layer == l;
  return n;
}

static std::string text(const RouteResult& r) {
  std::ostringstream o;
  for (const auto& s : r.shapes)
    o << layer_name(s.layer) << " " << s.net << " " << bp::xl(s.r) << " " << bp::yl(s.r) << " " << bp::xh(s.r) << " "
      << bp::yh(s.r) << "\n";
  return o.str();
}

static std::string refusal(const Router& r, const RouteProblem& p) {
  try {
    r.route(p);
  } catch (const RouteError& e) {
    return e.what();
  }
  return "routed";
}

// Two li1 pads on one row: li1 only, the straight wire; with met1 allowed as well, the
// router goes up (two mcons) when that is cheaper, as the kit's resistances make it.
static void test_shortest_and_layer_change(const RuleTable& rt) {
  const Router r(rt);
  const Coord px = r.pitch_x(), py = r.pitch_y();
  RouteProblem p;
  p.area = rect(0, 0, 20 * px, 12 * py);
  const Coord y = 4 * py;
  p.nets.push_back(net("a", {pad(r, "l", RouteLayer::li1, 2 * px, y), pad(r, "r", RouteLayer::li1, 16 * px, y)},
                       {RouteLayer::li1}));
  RouteResult res = r.route(p);
  const double li_ohm = r.sheet_ohms(RouteLayer::li1) * (14 * px) / r.wire_width(RouteLayer::li1);
  CHECK(near(res.stats.ohms, li_ohm));
  CHECK(res.violations.empty());
  CHECK(count(res, Layer::li1) == 1 && count(res, Layer::mcon) == 0);
  // the one li1 wire runs from pad to pad
  CHECK(bp::xl(res.shapes[0].r) == 2 * px - r.wire_width(RouteLayer::li1) / 2);
  CHECK(bp::xh(res.shapes[0].r) == 16 * px + r.wire_width(RouteLayer::li1) / 2);

  // a layer change: met1 allowed too, and 14 steps of li1 cost more than two mcons
  p.nets[0].layers = {RouteLayer::li1, RouteLayer::met1};
  res = r.route(p);
  const double m1_ohm = 2 * r.cut_ohms(RouteLayer::li1) +
                        r.sheet_ohms(RouteLayer::met1) * (14 * px) / r.wire_width(RouteLayer::met1);
  CHECK(m1_ohm < li_ohm);
  CHECK(near(res.stats.ohms, m1_ohm));
  CHECK(count(res, Layer::mcon) == 2);
  CHECK(res.violations.empty());
  for (const auto& v : res.violations) std::cerr << "layer change: " << v.rule << " " << v.where << "\n";

  // one step apart, li1 is cheaper than going up and down
  RouteProblem q = p;
  q.nets[0].terminals[1] = pad(r, "r", RouteLayer::li1, 3 * px, y);
  res = r.route(q);
  for (const auto& v : res.violations) std::cerr << "one step: " << v.rule << " " << v.where << "\n";
  CHECK(count(res, Layer::mcon) == 0);
  CHECK(near(res.stats.ohms, r.sheet_ohms(RouteLayer::li1) * px / r.wire_width(RouteLayer::li1)));

  // shortest path in two dimensions: a Manhattan path, cost by its length
  RouteProblem d = p;
  d.nets[0].layers = {RouteLayer::li1};
  d.nets[0].terminals[1] = pad(r, "r", RouteLayer::li1, 10 * px, y + 4 * py);
  res = r.route(d);
  CHECK(near(res.stats.ohms, r.sheet_ohms(RouteLayer::li1) * (8 * px + 4 * py) / r.wire_width(RouteLayer::li1)));
  CHECK(res.violations.empty());
}

// A blockage of another net across the straight path: the route goes round it, the
// spacing rule away from it.
static void test_detour(const RuleTable& rt) {
  const Router r(rt);
  const Coord px = r.pitch_x(), py = r.pitch_y();
  RouteProblem p;
  p.area = rect(0, 0, 20 * px, 12 * py);
  const Coord y = 4 * py;
  p.nets.push_back(net("a", {pad(r, "l", RouteLayer::li1, 2 * px, y), pad(r, "r", RouteLayer::li1, 16 * px, y)},
                       {RouteLayer::li1}));
  p.obstacles.push_back(Shape{Layer::li1, rect(8 * px, 0, 9 * px, 6 * py), "wall", "", Shape::Role::plain});
  const RouteResult res = r.route(p);
  const double straight = r.sheet_ohms(RouteLayer::li1) * (14 * px) / r.wire_width(RouteLayer::li1);
  CHECK(res.stats.ohms > straight);
  CHECK(res.violations.empty());
  // no li1 of net a within li.3 of the wall
  for (const auto& s : res.shapes) {
    const Rect g = rect(bp::xl(s.r) - rt.rule("li.3"), bp::yl(s.r) - rt.rule("li.3"), bp::xh(s.r) + rt.rule("li.3"),
                        bp::yh(s.r) + rt.rule("li.3"));
    CHECK(!(bp::xl(g) < 9 * px && bp::xh(g) > 8 * px && bp::yl(g) < 6 * py && bp::yh(g) > 0));
  }
  // the detour climbs over the wall's top: exactly the rows it needs, no more
  const Coord over = 6 * py + rt.rule("li.3") + r.wire_width(RouteLayer::li1) / 2;
  const Coord row = ((over + py - 1) / py) * py;
  CHECK(near(res.stats.ohms,
             r.sheet_ohms(RouteLayer::li1) * (14 * px + 2 * (row - y)) / r.wire_width(RouteLayer::li1)));
}

// Poly under an li1 wall, where the connection asks for poly (a gate strap).
static void test_poly_strap(const RuleTable& rt) {
  const Router r(rt);
  const Coord px = r.pitch_x(), py = r.pitch_y();
  RouteProblem p;
  p.area = rect(0, 0, 24 * px, 10 * py);
  const Coord y = 5 * py;
  p.nets.push_back(net("g", {pad(r, "l", RouteLayer::li1, 3 * px, y, 8), pad(r, "r", RouteLayer::li1, 20 * px, y, 8)},
                       {RouteLayer::poly, RouteLayer::li1}));
  p.obstacles.push_back(Shape{Layer::li1, rect(10 * px, 0, 12 * px, 10 * py), "wall", "", Shape::Role::plain});
  const RouteResult res = r.route(p);
  CHECK(count(res, Layer::licon_poly) == 2);
  CHECK(count(res, Layer::poly) >= 1);
  CHECK(res.violations.empty());
  for (const auto& v : res.violations) std::cerr << "poly strap: " << v.rule << " " << v.where << "\n";
}

// A terminal walled in on every side: refused, naming the net, its terminals and where
// the search stopped.
static void test_unroutable(const RuleTable& rt) {
  const Router r(rt);
  const Coord px = r.pitch_x(), py = r.pitch_y();
  RouteProblem p;
  p.area = rect(0, 0, 20 * px, 12 * py);
  const Coord y = 6 * py;
  p.nets.push_back(net("a", {pad(r, "n@1", RouteLayer::li1, 2 * px, y), pad(r, "p@5", RouteLayer::li1, 16 * px, y)},
                       {RouteLayer::li1}));
  // a ring of another net round the right pad, too close for any wire to leave it
  const Coord x0 = 14 * px, x1 = 18 * px, y0 = 4 * py, y1 = 8 * py, t = rt.rule("li.1");
  for (const Rect& b : {rect(x0, y0, x1, y0 + t), rect(x0, y1 - t, x1, y1), rect(x0, y0, x0 + t, y1), rect(x1 - t, y0, x1, y1)})
    p.obstacles.push_back(Shape{Layer::li1, b, "ring", "", Shape::Role::plain});
  const std::string m = refusal(r, p);
  CHECK(m.find("route: net a (n@1 p@5)") != std::string::npos);
  CHECK(m.find("no path from") != std::string::npos);
  CHECK(m.find("stuck at li1 (") != std::string::npos);
  if (m.find("stuck at") == std::string::npos) std::cerr << "unroutable: " << m << "\n";
  // a terminal with no free grid point at all
  RouteProblem q = p;
  q.obstacles.push_back(Shape{Layer::li1, rect(16 * px + 40, y - 40, 16 * px + 80, y + 40), "other", "", Shape::Role::plain});
  CHECK(refusal(r, q).find("has no free grid point on li1") != std::string::npos);
}

// Two nets, one corridor each would take; the second can use only the first's: it rips
// the first up, and the first takes the long way. With no rip-up allowed, refused.
static void test_ripup(const RuleTable& rt) {
  const Router r(rt);
  const Coord px = r.pitch_x(), py = r.pitch_y(), s = r.spacing(RouteLayer::met1), w = r.wire_width(RouteLayer::met1);
  RouteProblem p;
  p.area = rect(3 * px, 0, 23 * px, 18 * py);
  const Coord wx0 = 12 * px, wx1 = 14 * px;  // a wall with two openings of one row: rows 4 and 15
  auto opening = [&](int row) { return std::make_pair(row * py - w / 2 - s, row * py + (w - w / 2) + s); };
  const auto o1 = opening(4), o2 = opening(15);
  for (const Rect& b : {rect(wx0, 0, wx1, o1.first), rect(wx0, o1.second, wx1, o2.first), rect(wx0, o2.second, wx1, 18 * py)})
    p.obstacles.push_back(Shape{Layer::met1, b, "wall", "", Shape::Role::plain});
  // n0 straight through the lower opening; n1 below it, pinned between n0 and the area's edge
  p.nets.push_back(net("n0", {pad(r, "l", RouteLayer::met1, 4 * px, 4 * py), pad(r, "r", RouteLayer::met1, 22 * px, 4 * py)},
                       {RouteLayer::met1}));
  p.nets.push_back(net("n1", {pad(r, "l", RouteLayer::met1, 8 * px, 2 * py), pad(r, "r", RouteLayer::met1, 18 * px, 2 * py)},
                       {RouteLayer::met1}));
  const RouteResult res = r.route(p);
  CHECK(res.stats.ripups == 1);
  CHECK(res.stats.nets_routed == 2);
  CHECK(res.violations.empty());
  RouterOptions none;
  none.max_ripups = 0;
  const std::string m = refusal(Router(rt, none), p);
  CHECK(m.find("rip-up and reroute stopped at its bound of 0") != std::string::npos);
  if (m.find("bound") == std::string::npos) std::cerr << "ripup bound: " << m << "\n";
}

static void test_determinism(const RuleTable& rt) {
  const Router r(rt);
  const RouteProblem p = congested(r);
  CHECK(text(r.route(p)) == text(r.route(p)));
}

// The congested case: the channel's wires on neighbouring rows, exactly m1.2 apart and
// m1.2 from the wall, and nothing for the rule check to name.
static void test_congested(const RuleTable& rt) {
  const Router r(rt);
  const RouteProblem p = congested(r);
  const RouteResult res = r.route(p);
  CHECK(res.violations.empty());
  const Layout l = layout_of("route_congested", p, res);
  CHECK(min_met1_gap(l) == rt.rule("m1.2"));
  for (const auto& v : res.violations) std::cerr << "congested: " << v.rule << " " << v.where << "\n";
  CHECK(r.spacing(RouteLayer::met1) == rt.rule("m1.2"));
  CHECK(check_rules(l, rt).empty());
}

int main(int argc, char** argv) {
  if (argc < 2) {
    std::cerr << "usage: router_unit RULES\n";
    return 2;
  }
  const auto rt = RuleTable::load(argv[1]);
  test_shortest_and_layer_change(rt);
  test_detour(rt);
  test_poly_strap(rt);
  test_unroutable(rt);
  test_ripup(rt);
  test_determinism(rt);
  test_congested(rt);
  std::cout << (failures ? "FAILED: " + std::to_string(failures) : std::string("ok")) << "\n";
  return failures ? 1 : 0;
}
