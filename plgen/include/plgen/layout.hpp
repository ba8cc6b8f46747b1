// A cell drawn from its stick source on the slice template.
#pragma once
#include <string>
#include <vector>

#include "plgen/geom.hpp"
#include "plgen/rules.hpp"
#include "plgen/stick.hpp"

namespace plgen {

struct Label {
  Layer layer;
  Rect r;
  std::string net;
};

struct Device {
  std::string model;
  std::string d, g, s;
  Coord w = 0, l = 0;
};

struct Layout {
  std::string name;
  std::string cls;
  Coord width = 0, height = 0;
  std::vector<Shape> shapes;
  std::vector<Label> labels;
  std::vector<Device> devices;
  std::vector<StickPin> pins;       // signal pins
  std::vector<std::string> nets;    // declared internal nets, in the order of the source
  std::string nearest_kit_cell;     // empty when the source names none
  std::vector<std::string> power;   // power/body pins present: VGND VNB VPB VPWR
  Rect nsdm_hint, psdm_hint, hvtp_hint;
  bool has_nsdm = false, has_psdm = false, has_hvtp = false;
  Rect pwell;                       // also drawn as a shape
};

// Draws the cell; throws RuleError naming the rule and the place on any violation.
Layout build_layout(const StickCell& s, const RuleTable& rt);

// Width, spacing, enclosure, extension, area and cell-edge checks of what was drawn.
std::vector<Violation> check_rules(const Layout& l, const RuleTable& rt);
// Opens and shorts, from the shapes' intended nets (Boost Graph components).
std::vector<Violation> check_connectivity(const Layout& l, const RuleTable& rt);

void write_mag(const Layout& l, const RuleTable& rt, std::ostream& os);
void write_lef(const Layout& l, const RuleTable& rt, std::ostream& os);
void write_site_lef(const RuleTable& rt, std::ostream& os);
void write_cellinfo(const Layout& l, const RuleTable& rt, std::ostream& os);

std::string fmt_um(const RuleTable& rt, Coord u);  // "%.3f", no trailing noise

}  // namespace plgen
