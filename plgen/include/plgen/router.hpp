// A Lee/A* maze router on the track grid of the rule table. It takes a grid, the shapes
// already drawn (obstacles, with their nets) and the nets to connect, and returns the
// shapes it adds; it knows nothing of cells, so the cell builder and the tiler share it.
//
// The routing graph (a boost::adjacency_list) holds a vertex per routing layer and grid
// point and an edge between neighbours on a layer (a wire) or between layers at one point
// (a cut: licon on poly, mcon, via). Each net is searched with boost::astar_search on a
// boost::filtered_graph that leaves out what the net may not use: a grid point or edge is
// blocked where its shape would stand closer than the rule to a shape of another net (or,
// for a cut, to any cut of its kind). Costs are resistances from the rule table: a wire
// step costs sheet resistance x length / width, a cut its contact resistance; the
// heuristic is the Manhattan distance to the goal at the cheapest ohms per um, which no
// path undercuts (admissible and consistent).
//
// A net with several terminals grows a tree: the first terminal is the tree, and each
// next terminal (the one nearest the tree, ties in source order) is joined to it by the
// cheapest path from any of its grid points to any point of the tree. Nets are routed in
// the order given; a net that finds no path among the nets already routed rips up the
// nets its obstacle-only path would cross, is routed, and they are queued again, up to a
// count (max_ripups). The same problem gives the same shapes, byte for byte: the graph is
// built in index order and every container iterated is ordered.
#pragma once
#include <string>
#include <vector>

#include "plgen/geom.hpp"
#include "plgen/rules.hpp"

namespace plgen {

// Routing layers bottom-up; a cut joins a layer to the next one up.
enum class RouteLayer { poly = 0, li1 = 1, met1 = 2, met2 = 3 };
constexpr int kRouteLayers = 4;

const char* route_layer_name(RouteLayer l);
bool parse_route_layer(const std::string& name, RouteLayer& out);
Layer drawn_layer(RouteLayer l);          // the Layer of a wire on it
Layer cut_layer_above(RouteLayer l);      // licon_poly, mcon, via1

// A shape of the net that a connection must reach (a term's contact stack, a pad, a rail).
struct RouteTerminal {
  std::string name;                       // as the source names it: n@2, gc@1, rail
  std::vector<std::pair<Layer, Rect>> shapes;
};

struct RouteNet {
  std::string net;
  std::vector<RouteTerminal> terminals;
  std::vector<RouteLayer> layers;         // the layers the connection may use
  std::string origin;                     // where it was asked for ("file:line"), for messages
};

struct RouteProblem {
  Rect area;                              // every shape the router adds lies inside
  std::vector<Shape> obstacles;           // everything drawn already; net "" blocks every net
  std::vector<RouteNet> nets;             // in routing order
};

struct RouterOptions {
  int max_ripups = -1;                    // -1: the rule table's routing.max_ripups
};

struct RouteStats {
  int nets_routed = 0;
  int ripups = 0;
  double ohms = 0;                        // sum of the path costs
};

struct RouteResult {
  std::vector<Shape> shapes;              // what the router adds, each with its net
  RouteStats stats;
  // check_route_layers on the obstacles and the shapes added: empty unless the router
  // drew something the rule table forbids.
  std::vector<Violation> violations;
};

// An unroutable connection: names the net, its terminals and where the search got stuck.
struct RouteError : RuleError {
  using RuleError::RuleError;
};

class Router {
 public:
  explicit Router(const RuleTable& rt, RouterOptions opt = {});

  // Throws RouteError when a connection cannot be made; adds nothing then.
  RouteResult route(const RouteProblem& p) const;

  // The grid and the geometry the router draws, all from the rule table.
  Coord pitch_x() const { return px_; }
  Coord pitch_y() const { return py_; }
  Coord wire_width(RouteLayer l) const { return width_[static_cast<int>(l)]; }
  Coord spacing(RouteLayer l) const { return space_[static_cast<int>(l)]; }
  double sheet_ohms(RouteLayer l) const { return sheet_[static_cast<int>(l)]; }
  double cut_ohms(RouteLayer below) const { return cut_ohm_[static_cast<int>(below)]; }
  // Pads of a cut between `below` and the layer above, centred on (0,0): on the lower
  // layer, the cut itself, and on the upper layer.
  Rect cut_pad_below(RouteLayer below) const;
  Rect cut_rect(RouteLayer below) const;
  Rect cut_pad_above(RouteLayer below) const;
  Coord cut_spacing(RouteLayer below) const { return cut_space_[static_cast<int>(below)]; }
  const RuleTable& rules() const { return rt_; }

 private:
  const RuleTable& rt_;
  RouterOptions opt_;
  Coord px_ = 0, py_ = 0;
  Coord width_[kRouteLayers] = {}, space_[kRouteLayers] = {};
  double sheet_[kRouteLayers] = {};
  double cut_ohm_[kRouteLayers - 1] = {};
  Coord cut_space_[kRouteLayers - 1] = {};
  int max_ripups_ = 0;
};

// Width, spacing, enclosure and area of the drawn layers the router uses (poly, li1, mcon,
// met1, via, met2), checked with Boost.Polygon against the rule table on a set of shapes.
std::vector<Violation> check_route_layers(const std::vector<Shape>& shapes, const RuleTable& rt);

}  // namespace plgen
