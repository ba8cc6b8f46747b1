// Layers and shapes of a generated cell, on Boost.Polygon rectangles.
#pragma once
#include <boost/polygon/polygon.hpp>
#include <string>
#include <vector>

#include "plgen/rules.hpp"

namespace plgen {

namespace bp = boost::polygon;
using Rect = bp::rectangle_data<Coord>;
using PolySet = bp::polygon_90_set_data<Coord>;

// Drawn layers, named as the kit names them; Magic types are chosen when writing.
enum class Layer {
  nwell, pwell,
  ndiff, pdiff,       // transistor source/drain diffusion
  ptap, ntap,         // substrate and well taps
  nchan, pchan,       // gate regions (poly over diff); model decides the Magic type
  poly,
  licon_ndiff, licon_pdiff, licon_ptap, licon_ntap, licon_poly,
  li1, mcon, met1,
  via1, met2,         // via between met1 and met2; met2 (kept for lines across slices)
};

const char* layer_name(Layer l);

struct Shape {
  Layer layer;
  Rect r;
  std::string net;     // empty: no net of its own (a gate channel)
  std::string model;   // device model for channels
  // reserved: room kept for a net (an obstacle to the router's other nets), never drawn
  enum class Role { plain, rail, gate, polyroute, reserved } role = Role::plain;
};

inline Rect rect(Coord x0, Coord y0, Coord x1, Coord y1) {
  return Rect(std::min(x0, x1), std::min(y0, y1), std::max(x0, x1), std::max(y0, y1));
}

// A rule broken, and where.
struct Violation {
  std::string rule;
  std::string where;   // layer and coordinates in um
};

PolySet set_of(const std::vector<Shape>& shapes, Layer l);
std::vector<Rect> rects_of(const PolySet& s);  // deterministic order

}  // namespace plgen
