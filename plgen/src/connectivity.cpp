// Opens and shorts of a drawn cell: shapes are vertices, electrical contact
// between them is an edge, and each connected component must carry one net.
#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/connected_components.hpp>
#include <map>
#include <set>

#include "plgen/layout.hpp"

namespace plgen {

namespace {

enum class Plane { well, diff, poly, li, met1, met2, none };

Plane plane(Layer l) {
  switch (l) {
    case Layer::nwell: case Layer::pwell: return Plane::well;
    case Layer::ndiff: case Layer::pdiff: case Layer::ptap: case Layer::ntap: return Plane::diff;
    case Layer::poly: return Plane::poly;
    case Layer::li1: return Plane::li;
    case Layer::met1: return Plane::met1;
    case Layer::met2: return Plane::met2;
    default: return Plane::none;
  }
}

// the planes a cut joins
std::vector<Plane> joins(Layer l) {
  switch (l) {
    case Layer::licon_ndiff: case Layer::licon_pdiff: case Layer::licon_ptap: case Layer::licon_ntap:
      return {Plane::diff, Plane::li};
    case Layer::licon_poly: return {Plane::poly, Plane::li};
    case Layer::mcon: return {Plane::li, Plane::met1};
    case Layer::via1: return {Plane::met1, Plane::met2};
    default: return {};
  }
}

bool touch(const Rect& a, const Rect& b) {  // overlap or a shared edge of positive length
  const Coord ox = std::min(bp::xh(a), bp::xh(b)) - std::max(bp::xl(a), bp::xl(b));
  const Coord oy = std::min(bp::yh(a), bp::yh(b)) - std::max(bp::yl(a), bp::yl(b));
  return ox >= 0 && oy >= 0 && (ox > 0 || oy > 0);
}

bool overlap(const Rect& a, const Rect& b) {
  const Coord ox = std::min(bp::xh(a), bp::xh(b)) - std::max(bp::xl(a), bp::xl(b));
  const Coord oy = std::min(bp::yh(a), bp::yh(b)) - std::max(bp::yl(a), bp::yl(b));
  return ox > 0 && oy > 0;
}

bool connected(const Shape& a, const Shape& b) {
  const Plane pa = plane(a.layer), pb = plane(b.layer);
  if (pa != Plane::none && pa == pb) return touch(a.r, b.r);
  // taps reach their well through the junction-free contact of same-type diffusion
  if ((a.layer == Layer::ntap && b.layer == Layer::nwell) || (b.layer == Layer::ntap && a.layer == Layer::nwell) ||
      (a.layer == Layer::ptap && b.layer == Layer::pwell) || (b.layer == Layer::ptap && a.layer == Layer::pwell))
    return overlap(a.r, b.r);
  for (auto p : joins(a.layer))
    if (p == pb) return overlap(a.r, b.r);
  for (auto p : joins(b.layer))
    if (p == pa) return overlap(a.r, b.r);
  return false;
}

}  // namespace

std::vector<Violation> check_connectivity(const Layout& l, const RuleTable& rt) {
  using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS>;
  std::vector<size_t> idx;  // conducting shapes only; gate channels carry no net
  for (size_t i = 0; i < l.shapes.size(); ++i)
    if (!l.shapes[i].net.empty()) idx.push_back(i);
  Graph g(idx.size());
  std::vector<std::pair<size_t, size_t>> mixed;  // touching shapes of two nets: where a short is
  for (size_t i = 0; i < idx.size(); ++i)
    for (size_t j = i + 1; j < idx.size(); ++j)
      if (connected(l.shapes[idx[i]], l.shapes[idx[j]])) {
        boost::add_edge(i, j, g);
        if (l.shapes[idx[i]].net != l.shapes[idx[j]].net) mixed.push_back({i, j});
      }
  std::vector<int> comp(idx.size());
  const int n = boost::connected_components(g, comp.data());
  std::vector<std::set<std::string>> nets(n);
  std::map<std::string, std::set<int>> where;
  for (size_t i = 0; i < idx.size(); ++i) {
    nets[comp[i]].insert(l.shapes[idx[i]].net);
    where[l.shapes[idx[i]].net].insert(comp[i]);
  }
  std::vector<Violation> v;
  auto place = [&](size_t i) {
    const Shape& sh = l.shapes[idx[i]];
    return std::string(layer_name(sh.layer)) + " " + sh.net + " (" + fmt_um(rt, bp::xl(sh.r)) + "," +
           fmt_um(rt, bp::yl(sh.r)) + ")-(" + fmt_um(rt, bp::xh(sh.r)) + "," + fmt_um(rt, bp::yh(sh.r)) + ")";
  };
  for (int c = 0; c < n; ++c)
    if (nets[c].size() > 1) {
      std::string s;
      for (const auto& x : nets[c]) s += (s.empty() ? "" : ", ") + x;
      for (const auto& [i, j] : mixed)
        if (comp[i] == c) {
          s += " at " + place(i) + " meeting " + place(j);
          break;
        }
      v.push_back({"short", "nets " + s});
    }
  for (const auto& [net, cs] : where)
    if (cs.size() > 1) {
      // first shape of each piece names the place
      std::string s;
      for (int c : cs)
        for (size_t i = 0; i < idx.size(); ++i)
          if (comp[i] == c && l.shapes[idx[i]].net == net) {
            const Rect& r = l.shapes[idx[i]].r;
            s += std::string(s.empty() ? "" : "; ") + layer_name(l.shapes[idx[i]].layer) + " (" +
                 fmt_um(rt, bp::xl(r)) + "," + fmt_um(rt, bp::yl(r)) + ")";
            break;
          }
      v.push_back({"open", "net " + net + " is in " + std::to_string(cs.size()) + " pieces: " + s});
    }
  return v;
}

}  // namespace plgen
