// Routing problems the router's tests share (router_unit, route_case).
#pragma once
#include <string>
#include <vector>

#include "plgen/layout.hpp"
#include "plgen/router.hpp"

namespace plgen::test {

// A terminal: a pad of the wire's width on a layer, centred on a grid point, tall enough
// for the layer's minimum area (and h more above and below).
inline RouteTerminal pad(const Router& r, const std::string& name, RouteLayer l, Coord x, Coord y, Coord h = 0) {
  const Coord w = r.wire_width(l);
  const char* area = l == RouteLayer::li1 ? "li.6" : l == RouteLayer::met1 ? "m1.6" : l == RouteLayer::met2 ? "m2.6" : "";
  Coord tall = w;
  if (*area) tall = std::max(tall, (r.rules().area_rule(area) + w - 1) / w);
  tall += tall % 2;
  return RouteTerminal{name, {{drawn_layer(l), rect(x - w / 2, y - tall / 2 - h, x + w - w / 2, y + tall / 2 + h)}}};
}

inline RouteNet net(const std::string& name, std::vector<RouteTerminal> terms, std::vector<RouteLayer> layers) {
  return RouteNet{name, std::move(terms), std::move(layers), "test"};
}

// The congested case: four nets on met1 cross a wall through a channel exactly four met1
// rows high, so that their wires stand on neighbouring rows, m1.2 apart (the router's
// spacing). Built on the router's own rows, so that a router with another met1 spacing
// (tests/test_router.py's patched copy) meets the same case.
inline RouteProblem congested(const Router& r) {
  const Coord px = r.pitch_x(), py = r.pitch_y();
  const Coord w = r.wire_width(RouteLayer::met1), s = r.spacing(RouteLayer::met1);
  RouteProblem p;
  p.area = rect(0, 0, 30 * px, 18 * py);
  const int nets = 4, lo = 5;  // channel rows lo .. lo + nets - 1
  for (int i = 0; i < nets; ++i) {
    const Coord y = (2 + 3 * i) * py;  // terminals spread wider than the channel
    p.nets.push_back(net("n" + std::to_string(i),
                         {pad(r, "left", RouteLayer::met1, 2 * px, y), pad(r, "right", RouteLayer::met1, 28 * px, y)},
                         {RouteLayer::met1}));
  }
  // the wall, open for rows lo .. lo+nets-1: its edges stand the spacing beyond those wires
  const Coord x0 = 12 * px, x1 = 18 * px;
  const Coord bottom = lo * py - w / 2 - s, top = (lo + nets - 1) * py + (w - w / 2) + s;
  p.obstacles.push_back(Shape{Layer::met1, rect(x0, 0, x1, bottom), "wall", "", Shape::Role::plain});
  p.obstacles.push_back(Shape{Layer::met1, rect(x0, top, x1, 18 * py), "wall", "", Shape::Role::plain});
  return p;
}

// A layout of a routing problem and its result, to write as .mag and check.
inline Layout layout_of(const std::string& name, const RouteProblem& p, const RouteResult& res) {
  Layout l;
  l.name = name;
  l.cls = "spacer";
  l.width = bp::xh(p.area);
  l.height = bp::yh(p.area);
  l.shapes = p.obstacles;
  for (const auto& n : p.nets)
    for (const auto& t : n.terminals)
      for (const auto& [layer, rr] : t.shapes) l.shapes.push_back(Shape{layer, rr, n.net, "", Shape::Role::plain});
  l.shapes.insert(l.shapes.end(), res.shapes.begin(), res.shapes.end());
  return l;
}

// The smallest gap between met1 shapes of two different nets (by bloating), in grid units.
inline Coord min_met1_gap(const Layout& l) {
  Coord best = -1;
  for (size_t i = 0; i < l.shapes.size(); ++i)
    for (size_t j = i + 1; j < l.shapes.size(); ++j) {
      const Shape &a = l.shapes[i], &b = l.shapes[j];
      if (a.layer != Layer::met1 || b.layer != Layer::met1 || a.net == b.net) continue;
      const Coord dx = std::max<Coord>({0, bp::xl(a.r) - bp::xh(b.r), bp::xl(b.r) - bp::xh(a.r)});
      const Coord dy = std::max<Coord>({0, bp::yl(a.r) - bp::yh(b.r), bp::yl(b.r) - bp::yh(a.r)});
      const Coord d = std::max(dx, dy);  // facing edges (the rule checks' projection)
      if (best < 0 || d < best) best = d;
    }
  return best;
}

}  // namespace plgen::test
