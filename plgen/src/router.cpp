// The maze router: see plgen/router.hpp for what it does and why.
#include "plgen/router.hpp"
#include "plgen/layout.hpp"

#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/astar_search.hpp>
#include <boost/graph/filtered_graph.hpp>
#include <boost/property_map/property_map.hpp>

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <set>
#include <sstream>

namespace plgen {

using namespace boost::polygon::operators;

const char* route_layer_name(RouteLayer l) {
  switch (l) {
    case RouteLayer::poly: return "poly";
    case RouteLayer::li1: return "li1";
    case RouteLayer::met1: return "met1";
    case RouteLayer::met2: return "met2";
  }
  return "?";
}

bool parse_route_layer(const std::string& name, RouteLayer& out) {
  for (int i = 0; i < kRouteLayers; ++i)
    if (name == route_layer_name(static_cast<RouteLayer>(i))) {
      out = static_cast<RouteLayer>(i);
      return true;
    }
  return false;
}

Layer drawn_layer(RouteLayer l) {
  switch (l) {
    case RouteLayer::poly: return Layer::poly;
    case RouteLayer::li1: return Layer::li1;
    case RouteLayer::met1: return Layer::met1;
    case RouteLayer::met2: return Layer::met2;
  }
  return Layer::li1;
}

Layer cut_layer_above(RouteLayer l) {
  switch (l) {
    case RouteLayer::poly: return Layer::licon_poly;
    case RouteLayer::li1: return Layer::mcon;
    default: return Layer::via1;
  }
}

namespace {

bool is_licon(Layer l) {
  return l == Layer::licon_ndiff || l == Layer::licon_pdiff || l == Layer::licon_ptap || l == Layer::licon_ntap ||
         l == Layer::licon_poly;
}
bool is_diff(Layer l) {
  return l == Layer::ndiff || l == Layer::pdiff || l == Layer::ptap || l == Layer::ntap || l == Layer::nchan ||
         l == Layer::pchan;
}

Rect centred(Coord w, Coord h) { return rect(-w / 2, -h / 2, w - w / 2, h - h / 2); }
Rect at(const Rect& t, Coord x, Coord y) { return rect(bp::xl(t) + x, bp::yl(t) + y, bp::xh(t) + x, bp::yh(t) + y); }
Rect bloated(const Rect& r, Coord d) { return rect(bp::xl(r) - d, bp::yl(r) - d, bp::xh(r) + d, bp::yh(r) + d); }
bool overlap(const Rect& a, const Rect& b) {  // positive area in common
  return bp::xl(a) < bp::xh(b) && bp::xl(b) < bp::xh(a) && bp::yl(a) < bp::yh(b) && bp::yl(b) < bp::yh(a);
}
bool touch(const Rect& a, const Rect& b) {  // overlap, or a shared edge of positive length
  const Coord ox = std::min(bp::xh(a), bp::xh(b)) - std::max(bp::xl(a), bp::xl(b));
  const Coord oy = std::min(bp::yh(a), bp::yh(b)) - std::max(bp::yl(a), bp::yl(b));
  return ox >= 0 && oy >= 0 && (ox > 0 || oy > 0);
}
bool inside(const Rect& r, const Rect& box) {
  return bp::xl(r) >= bp::xl(box) && bp::xh(r) <= bp::xh(box) && bp::yl(r) >= bp::yl(box) && bp::yh(r) <= bp::yh(box);
}

// Indices i with lo < v[i] < hi (v sorted).
std::pair<size_t, size_t> open_range(const std::vector<Coord>& v, Coord lo, Coord hi) {
  const size_t a = std::upper_bound(v.begin(), v.end(), lo) - v.begin();
  const size_t b = std::lower_bound(v.begin(), v.end(), hi) - v.begin();
  return {a, std::max(a, b)};
}

// --- the routing graph ---------------------------------------------------------------

struct EdgeProp {
  double ohm = 0;
  size_t id = 0;
};
using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS, boost::no_property, EdgeProp>;
using Vertex = Graph::vertex_descriptor;
using Edge = Graph::edge_descriptor;

enum class EdgeKind { wire_x, wire_y, cut, access };

struct EdgeInfo {
  EdgeKind kind;
  int layer;        // wire: its layer; cut: the layer below
  int ix, iy;       // wire: the lower-left end; cut: its place
  Vertex a, b;
};

struct Usable {
  const std::vector<char>* ok = nullptr;
  const Graph* g = nullptr;
  bool operator()(const Edge& e) const { return (*ok)[(*g)[e].id]; }
};
struct UsableVertex {
  const std::vector<char>* ok = nullptr;
  bool operator()(const Vertex& v) const { return (*ok)[v]; }
};
using View = boost::filtered_graph<Graph, Usable, UsableVertex>;

struct Found {
  Vertex v;
};

// --- one route() call -----------------------------------------------------------------

class Session {
 public:
  Session(const Router& r, const RouteProblem& p, int max_ripups) : R_(r), P_(p), max_ripups_(max_ripups) {}

  RouteResult run() {
    grid();
    graph();
    // every terminal is drawn already, as part of its net: other nets keep clear of it
    for (const auto& n : P_.nets)
      for (const auto& term : n.terminals)
        for (const auto& [layer, r] : term.shapes) terminal_shapes_.push_back(Shape{layer, r, n.net, "", Shape::Role::plain});
    reserve_pin_access();
    std::vector<std::vector<Shape>> routed(P_.nets.size());
    std::vector<char> done(P_.nets.size(), 0);
    std::vector<size_t> queue;
    for (size_t i = 0; i < P_.nets.size(); ++i) queue.push_back(i);
    RouteResult res;
    for (size_t q = 0; q < queue.size(); ++q) {
      const size_t k = queue[q];
      std::string why;
      std::vector<Shape> got;
      double ohm = 0;
      if (route_net(k, routed, done, true, got, ohm, why)) {
        routed[k] = got;
        done[k] = 1;
        res.stats.ohms += ohm;
        continue;
      }
      // Blocked by nets routed before it: find the path it would take among the fixed
      // shapes alone, rip up the nets that path would touch, route it, queue them again.
      std::vector<Shape> alone;
      double ohm_alone = 0;
      std::string why_alone;
      if (!route_net(k, routed, done, false, alone, ohm_alone, why_alone)) throw RouteError(why_alone);
      std::vector<size_t> victims;
      for (size_t j = 0; j < P_.nets.size(); ++j)
        if (done[j] && j != k && conflicts(alone, routed[j])) victims.push_back(j);
      if (victims.empty()) throw RouteError(why);
      res.stats.ripups += static_cast<int>(victims.size());
      if (res.stats.ripups > max_ripups_)
        throw RouteError(why + "; rip-up and reroute stopped at its bound of " + std::to_string(max_ripups_) +
                         " nets ripped up");
      for (size_t j : victims) {
        done[j] = 0;
        routed[j].clear();
        queue.push_back(j);
      }
      if (!route_net(k, routed, done, true, got, ohm, why)) throw RouteError(why);
      routed[k] = got;
      done[k] = 1;
      res.stats.ohms += ohm;
    }
    // the cost of the nets as they stand (a ripped-up net's first cost was replaced)
    res.stats.ohms = 0;
    for (size_t k = 0; k < P_.nets.size(); ++k) res.stats.ohms += cost_[k];
    res.stats.nets_routed = static_cast<int>(P_.nets.size());
    for (size_t k = 0; k < P_.nets.size(); ++k)
      for (const auto& s : routed[k]) res.shapes.push_back(s);
    std::vector<Shape> all = P_.obstacles;
    all.insert(all.end(), terminal_shapes_.begin(), terminal_shapes_.end());
    all.insert(all.end(), res.shapes.begin(), res.shapes.end());
    res.violations = check_route_layers(all, R_.rules());
    return res;
  }

 private:
  // --- grid and graph ---
  void grid() {
    // grid lines at the multiples of the pitches that fall inside the area
    const Rect& a = P_.area;
    auto first = [](Coord lo, Coord p) { return lo >= 0 ? ((lo + p - 1) / p) * p : -((-lo) / p) * p; };
    for (Coord x = first(bp::xl(a), R_.pitch_x()); x <= bp::xh(a); x += R_.pitch_x()) xs_.push_back(x);
    for (Coord y = first(bp::yl(a), R_.pitch_y()); y <= bp::yh(a); y += R_.pitch_y()) ys_.push_back(y);
    nx_ = static_cast<int>(xs_.size());
    ny_ = static_cast<int>(ys_.size());
    if (nx_ == 0 || ny_ == 0) throw RouteError("route: the routing area holds no grid point");
    for (int l = 0; l < kRouteLayers; ++l) {
      const Coord w = R_.wire_width(static_cast<RouteLayer>(l));
      wire_[l] = centred(w, w);
    }
    for (int b = 0; b + 1 < kRouteLayers; ++b) {
      pad_below_[b] = R_.cut_pad_below(static_cast<RouteLayer>(b));
      pad_above_[b] = R_.cut_pad_above(static_cast<RouteLayer>(b));
      cut_[b] = R_.cut_rect(static_cast<RouteLayer>(b));
    }
  }

  // the grid vertex an edge starts from (a wire's lower-left end, a cut's place below)
  Vertex vertex_slot(const EdgeInfo& ei) const { return vid(ei.layer, ei.ix, ei.iy); }
  Vertex vid(int l, int ix, int iy) const { return static_cast<Vertex>((static_cast<size_t>(l) * ny_ + iy) * nx_ + ix); }
  int layer_of(Vertex v) const { return static_cast<int>(v / (static_cast<size_t>(nx_) * ny_)); }
  int ix_of(Vertex v) const { return static_cast<int>(v % nx_); }
  int iy_of(Vertex v) const { return static_cast<int>((v / nx_) % ny_); }
  bool grid_vertex(Vertex v) const { return v < n_grid_; }

  void add_edge(Vertex a, Vertex b, double ohm, EdgeInfo info) {
    info.a = a;
    info.b = b;
    boost::add_edge(a, b, EdgeProp{ohm, einfo_.size()}, g_);
    einfo_.push_back(info);
  }

  void graph() {
    n_grid_ = static_cast<size_t>(kRouteLayers) * nx_ * ny_;
    // one virtual source per terminal of every net, joined to its access points
    size_t nterm = 0;
    for (const auto& n : P_.nets) nterm += n.terminals.size();
    g_ = Graph(n_grid_ + nterm);
    cut_edge_.assign(n_grid_, kNone);
    for (int l = 0; l < kRouteLayers; ++l) {
      const double ohm_per_unit = R_.sheet_ohms(static_cast<RouteLayer>(l)) / R_.wire_width(static_cast<RouteLayer>(l));
      for (int iy = 0; iy < ny_; ++iy)
        for (int ix = 0; ix < nx_; ++ix) {
          if (ix + 1 < nx_)
            add_edge(vid(l, ix, iy), vid(l, ix + 1, iy), ohm_per_unit * (xs_[ix + 1] - xs_[ix]),
                     {EdgeKind::wire_x, l, ix, iy, 0, 0});
          if (iy + 1 < ny_)
            add_edge(vid(l, ix, iy), vid(l, ix, iy + 1), ohm_per_unit * (ys_[iy + 1] - ys_[iy]),
                     {EdgeKind::wire_y, l, ix, iy, 0, 0});
          if (l + 1 < kRouteLayers) {
            cut_edge_[vid(l, ix, iy)] = einfo_.size();
            add_edge(vid(l, ix, iy), vid(l + 1, ix, iy), R_.cut_ohms(static_cast<RouteLayer>(l)),
                     {EdgeKind::cut, l, ix, iy, 0, 0});
          }
        }
    }
    size_t t = 0;
    for (const auto& n : P_.nets) {
      std::vector<size_t> mine;
      for (const auto& term : n.terminals) {
        const Vertex src = static_cast<Vertex>(n_grid_ + t);
        mine.push_back(t);
        for (Vertex v : touching(term))
          add_edge(src, v, access_ohms(term, v), {EdgeKind::access, layer_of(v), ix_of(v), iy_of(v), 0, 0});
        ++t;
      }
      term_index_.push_back(mine);
    }
  }

  // What reaching a terminal at grid vertex v costs: nothing at the centre of its shape
  // on v's layer, and the shape's own resistance from there (its sheet resistance over
  // its narrower side) elsewhere. A term's contact stack is a long li1 strip: taken at
  // an end, the current runs its length (pl_inv_4's output landed its mcons at the ends
  // of two stacks, leaving 185 ohm of their li1 in series).
  double access_ohms(const RouteTerminal& term, Vertex v) const {
    const int l = layer_of(v);
    const Coord x = xs_[ix_of(v)], y = ys_[iy_of(v)];
    double best = std::numeric_limits<double>::max();
    for (const auto& [layer, r] : term.shapes) {
      if (layer != drawn_layer(static_cast<RouteLayer>(l))) continue;
      const Coord cx = (bp::xl(r) + bp::xh(r)) / 2, cy = (bp::yl(r) + bp::yh(r)) / 2;
      const Coord px = std::clamp(x, bp::xl(r), bp::xh(r)), py = std::clamp(y, bp::yl(r), bp::yh(r));
      const Coord narrow = std::min(bp::delta(r, bp::HORIZONTAL), bp::delta(r, bp::VERTICAL));
      const double d = static_cast<double>(std::llabs(px - cx) + std::llabs(py - cy));
      best = std::min(best, narrow > 0 ? R_.sheet_ohms(static_cast<RouteLayer>(l)) * d / narrow : 0.0);
    }
    return best == std::numeric_limits<double>::max() ? 0.0 : best;
  }

  // Grid vertices whose wire square touches a shape of the terminal on the same layer.
  std::vector<Vertex> touching(const RouteTerminal& term) const {
    std::set<Vertex> out;
    for (int l = 0; l < kRouteLayers; ++l) {
      const Layer dl = drawn_layer(static_cast<RouteLayer>(l));
      for (const auto& [layer, r] : term.shapes) {
        if (layer != dl) continue;
        // touching: closed intervals overlap
        const auto xr = open_range(xs_, bp::xl(r) - bp::xh(wire_[l]) - 1, bp::xh(r) - bp::xl(wire_[l]) + 1);
        const auto yr = open_range(ys_, bp::yl(r) - bp::yh(wire_[l]) - 1, bp::yh(r) - bp::yl(wire_[l]) + 1);
        for (size_t iy = yr.first; iy < yr.second; ++iy)
          for (size_t ix = xr.first; ix < xr.second; ++ix)
            if (touch(at(wire_[l], xs_[ix], ys_[iy]), r))
              out.insert(vid(l, static_cast<int>(ix), static_cast<int>(iy)));
      }
    }
    return {out.begin(), out.end()};
  }

  // --- what a net may use ---

  struct Blocked {
    std::vector<Rect> bad[kRouteLayers];       // wire bodies may not overlap these
    std::vector<Rect> bad_cut[kRouteLayers - 1];  // cuts may not overlap these
  };

  // shapes: obstacles and the routed nets (all but net k)
  Blocked blocked_for(size_t k, const std::vector<const Shape*>& shapes) const {
    const std::string& net = P_.nets[k].net;
    const RuleTable& rt = R_.rules();
    Blocked b;
    const Coord poly4 = rt.rule("poly.4"), licon14 = rt.rule("licon.14"), licon2 = rt.rule("licon.2");
    const Coord npc = rt.rule("npc.2") + 2 * rt.length("drawing.npc_grow_um");
    for (const Shape* s : shapes) {
      const bool other = s->net != net || s->net.empty();
      for (int l = 0; l < kRouteLayers; ++l)
        if (s->layer == drawn_layer(static_cast<RouteLayer>(l)) && other)
          b.bad[l].push_back(bloated(s->r, R_.spacing(static_cast<RouteLayer>(l))));
      // poly over diffusion makes a transistor, whatever the nets
      if (is_diff(s->layer)) {
        b.bad[static_cast<int>(RouteLayer::poly)].push_back(bloated(s->r, poly4));
        b.bad_cut[static_cast<int>(RouteLayer::poly)].push_back(bloated(s->r, licon14));
      }
      if (is_licon(s->layer))
        b.bad_cut[static_cast<int>(RouteLayer::poly)].push_back(
            bloated(s->r, s->layer == Layer::licon_poly ? std::max(licon2, npc) : licon2));
      if (s->layer == Layer::mcon)
        b.bad_cut[static_cast<int>(RouteLayer::li1)].push_back(bloated(s->r, R_.cut_spacing(RouteLayer::li1)));
      if (s->layer == Layer::via1)
        b.bad_cut[static_cast<int>(RouteLayer::met1)].push_back(bloated(s->r, R_.cut_spacing(RouteLayer::met1)));
    }
    return b;
  }

  void mark_nodes(const Rect& bad, const Rect& tmpl, int l, std::vector<char>& node_bad) const {
    const auto xr = open_range(xs_, bp::xl(bad) - bp::xh(tmpl), bp::xh(bad) - bp::xl(tmpl));
    const auto yr = open_range(ys_, bp::yl(bad) - bp::yh(tmpl), bp::yh(bad) - bp::yl(tmpl));
    for (size_t iy = yr.first; iy < yr.second; ++iy)
      for (size_t ix = xr.first; ix < xr.second; ++ix) node_bad[(static_cast<size_t>(l) * ny_ + iy) * nx_ + ix] = 1;
  }

  // usable vertices and edges of net k
  void usable(size_t k, const std::vector<const Shape*>& shapes, std::vector<char>& vok,
              std::vector<char>& eok) const {
    const RouteNet& n = P_.nets[k];
    const Blocked b = blocked_for(k, shapes);
    bool allowed[kRouteLayers] = {};
    for (auto l : n.layers) allowed[static_cast<int>(l)] = true;
    std::vector<char> node_bad(n_grid_, 0);        // wire square hits a bad rect
    std::vector<char> cut_bad(n_grid_, 0);         // a cut above this vertex's layer cannot stand here
    for (int l = 0; l < kRouteLayers; ++l) {
      if (!allowed[l]) continue;
      for (const auto& r : b.bad[l]) mark_nodes(r, wire_[l], l, node_bad);
    }
    for (int l = 0; l + 1 < kRouteLayers; ++l) {
      if (!allowed[l] || !allowed[l + 1]) continue;
      for (const auto& r : b.bad[l]) mark_nodes(r, pad_below_[l], l, cut_bad);
      for (const auto& r : b.bad[l + 1]) mark_nodes(r, pad_above_[l], l, cut_bad);
      for (const auto& r : b.bad_cut[l]) mark_nodes(r, cut_[l], l, cut_bad);
    }
    // wires between neighbours: [0] along x from (ix, iy), [1] along y; a bad rect B
    // blocks the edge from x_i to x_i + pitch where x_i + w.xl < B.xh and x_i + pitch +
    // w.xh > B.xl (and its y band meets B's)
    std::vector<char> wire_bad[2] = {std::vector<char>(n_grid_, 0), std::vector<char>(n_grid_, 0)};
    for (int l = 0; l < kRouteLayers; ++l) {
      if (!allowed[l]) continue;
      const Rect& w = wire_[l];
      for (const auto& r : b.bad[l]) {
        auto xr = open_range(xs_, bp::xl(r) - bp::xh(w) - R_.pitch_x(), bp::xh(r) - bp::xl(w));
        auto yr = open_range(ys_, bp::yl(r) - bp::yh(w), bp::yh(r) - bp::yl(w));
        for (size_t iy = yr.first; iy < yr.second; ++iy)
          for (size_t ix = xr.first; ix < xr.second; ++ix) wire_bad[0][vid(l, static_cast<int>(ix), static_cast<int>(iy))] = 1;
        xr = open_range(xs_, bp::xl(r) - bp::xh(w), bp::xh(r) - bp::xl(w));
        yr = open_range(ys_, bp::yl(r) - bp::yh(w) - R_.pitch_y(), bp::yh(r) - bp::yl(w));
        for (size_t iy = yr.first; iy < yr.second; ++iy)
          for (size_t ix = xr.first; ix < xr.second; ++ix) wire_bad[1][vid(l, static_cast<int>(ix), static_cast<int>(iy))] = 1;
      }
    }
    vok.assign(num_vertices(g_), 0);
    for (int l = 0; l < kRouteLayers; ++l) {
      if (!allowed[l]) continue;
      for (int iy = 0; iy < ny_; ++iy)
        for (int ix = 0; ix < nx_; ++ix) {
          const Vertex v = vid(l, ix, iy);
          vok[v] = !node_bad[v] && inside(at(wire_[l], xs_[ix], ys_[iy]), P_.area);
        }
    }
    eok.assign(einfo_.size(), 0);
    for (size_t e = 0; e < einfo_.size(); ++e) {
      const EdgeInfo& ei = einfo_[e];
      switch (ei.kind) {
        case EdgeKind::access:
          eok[e] = vok[ei.b];
          break;
        case EdgeKind::cut: {
          const Vertex v = ei.a;
          eok[e] = vok[ei.a] && vok[ei.b] && !cut_bad[v] &&
                   inside(at(pad_below_[ei.layer], xs_[ei.ix], ys_[ei.iy]), P_.area) &&
                   inside(at(pad_above_[ei.layer], xs_[ei.ix], ys_[ei.iy]), P_.area);
          break;
        }
        case EdgeKind::wire_x:
          eok[e] = vok[ei.a] && vok[ei.b] && !wire_bad[0][vertex_slot(ei)];
          break;
        case EdgeKind::wire_y:
          eok[e] = vok[ei.a] && vok[ei.b] && !wire_bad[1][vertex_slot(ei)];
          break;
      }
    }
  }

  // --- one net ---

  // Routes net k among the obstacles and, when with_routed, the nets routed so far.
  bool route_net(size_t k, const std::vector<std::vector<Shape>>& routed, const std::vector<char>& done,
                 bool with_routed, std::vector<Shape>& out, double& ohm, std::string& why) {
    const RouteNet& n = P_.nets[k];
    out.clear();
    ohm = 0;
    std::vector<const Shape*> shapes;
    for (const auto& s : P_.obstacles) shapes.push_back(&s);
    for (const auto& s : terminal_shapes_) shapes.push_back(&s);
    for (const auto& s : reserved_) shapes.push_back(&s);
    if (with_routed)
      for (size_t j = 0; j < routed.size(); ++j)
        if (done[j] && j != k)
          for (const auto& s : routed[j]) shapes.push_back(&s);
    std::vector<char> vok, eok;
    usable(k, shapes, vok, eok);
    double unit = std::numeric_limits<double>::max();  // cheapest ohms per internal unit
    for (auto l : n.layers) unit = std::min(unit, R_.sheet_ohms(l) / R_.wire_width(l));

    auto names = [&]() {
      std::string s;
      for (const auto& t : n.terminals) s += (s.empty() ? "" : " ") + t.name;
      return s;
    };
    auto fail = [&](const std::string& m) {
      why = (n.origin.empty() ? "" : n.origin + ": ") + "route: net " + n.net + " (" + names() + "): " + m;
      return false;
    };

    // access points of each terminal
    std::vector<std::vector<Vertex>> access(n.terminals.size());
    for (size_t t = 0; t < n.terminals.size(); ++t) {
      const Vertex src = static_cast<Vertex>(n_grid_ + term_index_[k][t]);
      for (auto [ei, ee] = boost::out_edges(src, g_); ei != ee; ++ei)
        if (eok[g_[*ei].id]) access[t].push_back(boost::target(*ei, g_));
      std::sort(access[t].begin(), access[t].end());
      if (access[t].empty()) {
        std::string ls;
        for (auto l : n.layers) ls += (ls.empty() ? "" : " ") + std::string(route_layer_name(l));
        return fail("terminal " + n.terminals[t].name + " has no free grid point on " + ls);
      }
    }
    if (n.terminals.size() < 2) {
      cost_[k] = 0;
      return true;
    }

    // The tree: the grid vertices of the paths so far, and the virtual vertex of each
    // terminal joined (reached through its access edges, so that a path ending at a
    // terminal pays that terminal's access cost as a path starting from one does).
    std::vector<char> in_tree(num_vertices(g_), 0);
    std::vector<char> joined(n.terminals.size(), 0);
    Rect box;
    bool has_box = false;
    auto add_box = [&](Vertex v) {
      const Rect p = rect(xs_[ix_of(v)], ys_[iy_of(v)], xs_[ix_of(v)], ys_[iy_of(v)]);
      if (!has_box) {
        box = p;
        has_box = true;
      } else {
        box = rect(std::min(bp::xl(box), bp::xl(p)), std::min(bp::yl(box), bp::yl(p)),
                   std::max(bp::xh(box), bp::xh(p)), std::max(bp::yh(box), bp::yh(p)));
      }
    };
    auto add_tree = [&](Vertex v) {
      if (in_tree[v]) return;
      in_tree[v] = 1;
      add_box(v);
    };
    auto join = [&](size_t t) {
      joined[t] = 1;
      in_tree[n_grid_ + term_index_[k][t]] = 1;
      for (Vertex v : access[t]) add_box(v);
    };
    join(0);
    std::vector<std::vector<Vertex>> paths;

    auto term_box = [&](size_t t) {
      Rect b = n.terminals[t].shapes.front().second;
      for (const auto& [_, r] : n.terminals[t].shapes)
        b = rect(std::min(bp::xl(b), bp::xl(r)), std::min(bp::yl(b), bp::yl(r)), std::max(bp::xh(b), bp::xh(r)),
                 std::max(bp::yh(b), bp::yh(r)));
      return b;
    };
    auto box_gap = [](const Rect& a, const Rect& b) {
      const Coord dx = std::max<Coord>({0, bp::xl(a) - bp::xh(b), bp::xl(b) - bp::xh(a)});
      const Coord dy = std::max<Coord>({0, bp::yl(a) - bp::yh(b), bp::yl(b) - bp::yh(a)});
      return dx + dy;
    };

    for (size_t step = 1; step < n.terminals.size(); ++step) {
      size_t t = 0;
      Coord best = std::numeric_limits<Coord>::max();
      for (size_t c = 0; c < n.terminals.size(); ++c)
        if (!joined[c] && box_gap(term_box(c), box) < best) {
          best = box_gap(term_box(c), box);
          t = c;
        }
      const Vertex src = static_cast<Vertex>(n_grid_ + term_index_[k][t]);
      std::vector<char> vok2 = vok;
      // live virtual vertices: this terminal's (the source) and the joined ones' (goals)
      for (size_t s = n_grid_; s < vok2.size(); ++s) vok2[s] = 0;
      vok2[src] = 1;
      for (size_t c = 0; c < n.terminals.size(); ++c)
        if (joined[c]) vok2[n_grid_ + term_index_[k][c]] = 1;
      struct Heuristic : boost::astar_heuristic<View, double> {
        const Session* s;
        Rect goal;
        double unit;
        double operator()(Vertex v) const {
          if (!s->grid_vertex(v)) return 0.0;
          const Coord x = s->xs_[s->ix_of(v)], y = s->ys_[s->iy_of(v)];
          const Coord dx = std::max<Coord>({0, bp::xl(goal) - x, x - bp::xh(goal)});
          const Coord dy = std::max<Coord>({0, bp::yl(goal) - y, y - bp::yh(goal)});
          return unit * static_cast<double>(dx + dy);
        }
      };
      struct Visitor : boost::default_astar_visitor {
        const std::vector<char>* tree;
        const Session* s;
        Rect goal;
        Vertex* nearest;
        Coord* nearest_gap;
        void examine_vertex(Vertex v, const View&) const {
          if ((*tree)[v]) throw Found{v};
          if (!s->grid_vertex(v)) return;
          const Coord x = s->xs_[s->ix_of(v)], y = s->ys_[s->iy_of(v)];
          const Coord gap = std::max<Coord>({0, bp::xl(goal) - x, x - bp::xh(goal)}) +
                            std::max<Coord>({0, bp::yl(goal) - y, y - bp::yh(goal)});
          if (gap < *nearest_gap) {
            *nearest_gap = gap;
            *nearest = v;
          }
        }
      };
      std::vector<Vertex> path;
      // A path may go up and come down again a step further on, two cuts closer than
      // their spacing: the later cut is forbidden and the search runs again (a count).
      for (int attempt = 0;; ++attempt) {
        View view(g_, Usable{&eok, &g_}, UsableVertex{&vok2});
        std::vector<Vertex> pred(num_vertices(g_));
        std::vector<double> dist(num_vertices(g_), std::numeric_limits<double>::max());
        Vertex nearest = src;
        Coord nearest_gap = std::numeric_limits<Coord>::max();
        Heuristic h;
        h.s = this;
        h.goal = box;
        h.unit = unit;
        Visitor vis;
        vis.tree = &in_tree;
        vis.s = this;
        vis.goal = box;
        vis.nearest = &nearest;
        vis.nearest_gap = &nearest_gap;
        bool found = false;
        Vertex end = src;
        try {
          boost::astar_search(view, src, h,
                              boost::visitor(vis)
                                  .predecessor_map(boost::make_iterator_property_map(
                                      pred.begin(), boost::get(boost::vertex_index, g_)))
                                  .distance_map(boost::make_iterator_property_map(
                                      dist.begin(), boost::get(boost::vertex_index, g_)))
                                  .weight_map(boost::get(&EdgeProp::ohm, g_)));
        } catch (const Found& f) {
          found = true;
          end = f.v;
        }
        if (!found) {
          std::string where = "no path from " + n.terminals[t].name + " to the tree of ";
          std::string tree;
          for (size_t c = 0; c < n.terminals.size(); ++c)
            if (joined[c]) tree += (tree.empty() ? "" : " ") + n.terminals[c].name;
          where += tree;
          if (grid_vertex(nearest))
            where += "; stuck at " + std::string(route_layer_name(static_cast<RouteLayer>(layer_of(nearest)))) +
                     " (" + fmt_um(R_.rules(), xs_[ix_of(nearest)]) + ", " + fmt_um(R_.rules(), ys_[iy_of(nearest)]) +
                     ") um, " + fmt_um(R_.rules(), nearest_gap) + " um from the tree";
          else
            where += "; stuck at the terminal itself";
          return fail(where);
        }
        path.clear();
        for (Vertex v = end; v != src; v = pred[v])
          if (grid_vertex(v)) path.push_back(v);
        std::reverse(path.begin(), path.end());
        const size_t late = crowded_cut(path);
        if (late == kNone) {
          ohm += dist[end];
          break;
        }
        if (attempt >= kCutRetries)
          return fail("no path from " + n.terminals[t].name + " whose cuts keep their spacing after " +
                      std::to_string(kCutRetries) + " tries");
        eok[cut_edge_[std::min(path[late], path[late + 1])]] = 0;
      }
      // the path's cuts keep the next paths' cuts of the net at their spacing too
      for (size_t i = 0; i + 1 < path.size(); ++i) {
        if (layer_of(path[i]) == layer_of(path[i + 1])) continue;
        const int below = std::min(layer_of(path[i]), layer_of(path[i + 1]));
        const Rect bad = bloated(at(cut_[below], xs_[ix_of(path[i])], ys_[iy_of(path[i])]),
                                 R_.cut_spacing(static_cast<RouteLayer>(below)));
        std::vector<char> near(n_grid_, 0);
        mark_nodes(bad, cut_[below], below, near);
        for (Vertex v = 0; v < n_grid_; ++v)
          if (near[v] && cut_edge_[v] != kNone) eok[cut_edge_[v]] = 0;
      }
      for (Vertex v : path) add_tree(v);
      join(t);
      paths.push_back(path);
    }
    out = draw(k, paths, shapes);
    cost_[k] = ohm;
    return true;
  }

  // Pin access: above each terminal on a layer whose net may go up, the pad of a cut at
  // the grid point nearest the terminal's centre is kept for that net. Other nets keep
  // their spacing from it, so that no terminal is walled in from above by a net routed
  // before its own (in the generated benchmark cases that was what stalled most nets).
  // Only an obstacle: nothing is drawn there unless the net's path goes that way.
  void reserve_pin_access() {
    for (const auto& n : P_.nets) {
      bool allowed[kRouteLayers] = {};
      for (auto l : n.layers) allowed[static_cast<int>(l)] = true;
      for (const auto& term : n.terminals)
        for (const auto& [layer, r] : term.shapes)
          for (int b = 0; b + 1 < kRouteLayers; ++b) {
            if (layer != drawn_layer(static_cast<RouteLayer>(b)) || !allowed[b] || !allowed[b + 1]) continue;
            const Coord cx = (bp::xl(r) + bp::xh(r)) / 2, cy = (bp::yl(r) + bp::yh(r)) / 2;
            auto nearest = [](const std::vector<Coord>& v, Coord c) {
              auto it = std::lower_bound(v.begin(), v.end(), c);
              if (it == v.end()) return v.back();
              if (it != v.begin() && c - *(it - 1) <= *it - c) return *(it - 1);
              return *it;
            };
            const Coord x = nearest(xs_, cx), y = nearest(ys_, cy);
            reserved_.push_back(Shape{drawn_layer(static_cast<RouteLayer>(b + 1)), at(pad_above_[b], x, y), n.net, "",
                                      Shape::Role::plain});
          }
    }
  }

  // The first cut of a path (index i: path[i] to path[i+1]) that stands closer than its
  // spacing to an earlier cut of the same kind on the path; kNone if there is none.
  size_t crowded_cut(const std::vector<Vertex>& path) const {
    std::vector<std::pair<int, Rect>> cuts;
    for (size_t i = 0; i + 1 < path.size(); ++i) {
      if (!grid_vertex(path[i]) || !grid_vertex(path[i + 1]) || layer_of(path[i]) == layer_of(path[i + 1])) continue;
      const int below = std::min(layer_of(path[i]), layer_of(path[i + 1]));
      const Rect c = at(cut_[below], xs_[ix_of(path[i])], ys_[iy_of(path[i])]);
      for (const auto& [b, r] : cuts)
        if (b == below && !(r == c) && overlap(bloated(r, R_.cut_spacing(static_cast<RouteLayer>(b))), c)) return i;
      cuts.push_back({below, c});
    }
    return kNone;
  }

  // Shapes of the paths of net k, with the net's notches closed.
  std::vector<Shape> draw(size_t k, const std::vector<std::vector<Vertex>>& paths,
                          const std::vector<const Shape*>& shapes) const {
    const std::string& net = P_.nets[k].net;
    PolySet drawn[kRouteLayers], cuts[kRouteLayers - 1];
    for (const auto& path : paths) {
      for (size_t i = 0; i < path.size(); ++i) {
        const Vertex v = path[i];
        const int l = layer_of(v);
        const Coord x = xs_[ix_of(v)], y = ys_[iy_of(v)];
        drawn[l].insert(at(wire_[l], x, y));
        if (i + 1 == path.size()) break;
        const Vertex u = path[i + 1];
        const int lu = layer_of(u);
        const Coord xu = xs_[ix_of(u)], yu = ys_[iy_of(u)];
        if (lu == l) {
          const Rect a = at(wire_[l], x, y), b = at(wire_[l], xu, yu);
          drawn[l].insert(rect(std::min(bp::xl(a), bp::xl(b)), std::min(bp::yl(a), bp::yl(b)),
                               std::max(bp::xh(a), bp::xh(b)), std::max(bp::yh(a), bp::yh(b))));
        } else {
          const int below = std::min(l, lu);
          drawn[below].insert(at(pad_below_[below], x, y));
          drawn[below + 1].insert(at(pad_above_[below], x, y));
          cuts[below].insert(at(cut_[below], x, y));
        }
      }
    }
    // Close the gaps narrower than the spacing rule between the net's own shapes (its
    // new wires and what it had already): a rule checker does not know nets.
    for (int l = 0; l < kRouteLayers; ++l) {
      if (drawn[l].empty()) continue;
      PolySet own = drawn[l];
      // (not the room reserved for the net: it is not drawn, and a gap beside it stays)
      for (const Shape* s : shapes)
        if (s->net == net && s->role != Shape::Role::reserved && s->layer == drawn_layer(static_cast<RouteLayer>(l)))
          own.insert(s->r);
      PolySet d;
      for (const auto& r : rects_of(own)) d.insert(rect(2 * bp::xl(r), 2 * bp::yl(r), 2 * bp::xh(r), 2 * bp::yh(r)));
      const Coord s2 = 2 * R_.spacing(static_cast<RouteLayer>(l)) - 1;
      PolySet closed = d;
      closed.bloat(s2, s2, s2, s2);
      closed.shrink(s2, s2, s2, s2);
      PolySet fill = closed - d;
      for (const auto& r : rects_of(fill))
        drawn[l].insert(rect(bp::xl(r) / 2, bp::yl(r) / 2, bp::xh(r) / 2, bp::yh(r) / 2));
    }
    std::vector<Shape> out;
    for (int l = 0; l < kRouteLayers; ++l)
      for (const auto& r : rects_of(drawn[l]))
        out.push_back(Shape{drawn_layer(static_cast<RouteLayer>(l)), r, net, "",
                            l == 0 ? Shape::Role::polyroute : Shape::Role::plain});
    for (int b = 0; b + 1 < kRouteLayers; ++b)
      for (const auto& r : rects_of(cuts[b]))
        out.push_back(Shape{cut_layer_above(static_cast<RouteLayer>(b)), r, net, "", Shape::Role::plain});
    return out;
  }

  // Would shapes a and b (of two nets) break a spacing rule, or short?
  bool conflicts(const std::vector<Shape>& a, const std::vector<Shape>& b) const {
    for (const auto& x : a)
      for (const auto& y : b) {
        if (x.layer != y.layer) continue;
        Coord sp = 0;
        for (int l = 0; l < kRouteLayers; ++l)
          if (x.layer == drawn_layer(static_cast<RouteLayer>(l))) sp = R_.spacing(static_cast<RouteLayer>(l));
        if (x.layer == Layer::mcon) sp = R_.cut_spacing(RouteLayer::li1);
        if (x.layer == Layer::via1) sp = R_.cut_spacing(RouteLayer::met1);
        if (x.layer == Layer::licon_poly) sp = R_.cut_spacing(RouteLayer::poly);
        if (overlap(bloated(x.r, sp), y.r)) return true;
      }
    return false;
  }

  const Router& R_;
  const RouteProblem& P_;
  int max_ripups_;
  std::vector<Coord> xs_, ys_;
  int nx_ = 0, ny_ = 0;
  size_t n_grid_ = 0;
  Graph g_;
  std::vector<EdgeInfo> einfo_;
  std::vector<std::vector<size_t>> term_index_;
  Rect wire_[kRouteLayers];
  Rect pad_below_[kRouteLayers - 1], pad_above_[kRouteLayers - 1], cut_[kRouteLayers - 1];
  std::map<size_t, double> cost_;
  std::vector<Shape> terminal_shapes_;
  std::vector<Shape> reserved_;  // pin access, see reserve_pin_access
  static constexpr size_t kNone = static_cast<size_t>(-1);
  static constexpr int kCutRetries = 64;
  std::vector<size_t> cut_edge_;  // grid vertex -> the cut edge above it
};

}  // namespace

// --- the router's geometry, all from the rule table -----------------------------------

Router::Router(const RuleTable& rt, RouterOptions opt) : rt_(rt), opt_(opt) {
  px_ = static_cast<Coord>(std::llround(rt.length("slice.column_grid_um") * rt.value("routing.grid_x_columns")));
  if (std::fabs(px_ - rt.length("slice.column_grid_um") * rt.value("routing.grid_x_columns")) > 1e-9)
    throw RuleError("rule table: routing.grid_x_columns puts the router's x pitch off the grid");
  const Coord m1space = rt.rule("m1.2");
  // Rows at the densest met1 pitch the rules allow: neighbouring met1 wires stand at m1.2.
  py_ = rt.rule("m1.1") + m1space;
  const char* width_rule[kRouteLayers] = {"poly.1a", "li.1", "m1.1", "m2.1"};
  const char* space_rule[kRouteLayers] = {"poly.2", "li.3", "m1.2", "m2.2"};
  for (int l = 0; l < kRouteLayers; ++l) {
    width_[l] = rt.rule(width_rule[l]);
    space_[l] = rt.rule(space_rule[l]);
    sheet_[l] = rt.value(std::string("routing.sheet_ohm_sq.") + route_layer_name(static_cast<RouteLayer>(l)));
    if (!(sheet_[l] > 0)) throw RuleError("rule table: routing.sheet_ohm_sq must be positive");
  }
  space_[static_cast<int>(RouteLayer::met1)] = m1space;
  const char* cut_names[kRouteLayers - 1] = {"licon_poly", "mcon", "via"};
  for (int b = 0; b + 1 < kRouteLayers; ++b) {
    cut_ohm_[b] = rt.value(std::string("routing.contact_ohm.") + cut_names[b]);
    if (!(cut_ohm_[b] >= 0)) throw RuleError("rule table: routing.contact_ohm must not be negative");
  }
  cut_space_[0] = rt.rule("licon.2");
  cut_space_[1] = rt.rule("ct.2");
  cut_space_[2] = rt.rule("via.2");
  max_ripups_ = opt_.max_ripups >= 0 ? opt_.max_ripups : static_cast<int>(rt.value("routing.max_ripups"));
}

Rect Router::cut_rect(RouteLayer below) const {
  switch (below) {
    case RouteLayer::poly: return centred(rt_.rule("licon.1"), rt_.rule("licon.1"));
    case RouteLayer::li1: return centred(rt_.rule("ct.1"), rt_.rule("ct.1"));
    default: return centred(rt_.rule("via.1a"), rt_.rule("via.1a"));
  }
}

// The wider enclosure of each cut lies along x (met1 and poly pads, as the gate contacts
// draw theirs), or along y where the layer above runs across (li1 over a poly contact,
// met2).
Rect Router::cut_pad_below(RouteLayer below) const {
  const Rect c = cut_rect(below);
  const Coord s = bp::delta(c, bp::HORIZONTAL);
  switch (below) {
    case RouteLayer::poly: return centred(s + 2 * rt_.rule("licon.8a"), s + 2 * rt_.rule("licon.8"));
    case RouteLayer::li1: {
      const Coord e = rt_.rule("ct.4");
      return centred(std::max(s + 2 * e, wire_width(RouteLayer::li1)), std::max(s + 2 * e, wire_width(RouteLayer::li1)));
    }
    default: return centred(s + 2 * rt_.rule("via.5a"), s + 2 * rt_.rule("via.4a"));
  }
}

Rect Router::cut_pad_above(RouteLayer below) const {
  const Rect c = cut_rect(below);
  const Coord s = bp::delta(c, bp::HORIZONTAL);
  switch (below) {
    case RouteLayer::poly: {
      const Coord h = std::max(s + 2 * rt_.rule("li.5"), (rt_.area_rule("li.6") + rt_.rule("li.1") - 1) / rt_.rule("li.1"));
      return centred(s, h + h % 2);
    }
    case RouteLayer::li1: return centred(s + 2 * rt_.rule("m1.5"), s + 2 * rt_.rule("m1.4"));
    default: return centred(s + 2 * rt_.rule("m2.4"), s + 2 * rt_.rule("m2.5"));
  }
}

RouteResult Router::route(const RouteProblem& p) const {
  for (const auto& n : p.nets) {
    if (n.layers.empty()) throw RouteError(n.origin + ": route: net " + n.net + " may use no layer");
    for (const auto& t : n.terminals)
      if (t.shapes.empty()) throw RouteError(n.origin + ": route: terminal " + t.name + " of net " + n.net + " has no shape");
  }
  return Session(*this, p, max_ripups_).run();
}

}  // namespace plgen
