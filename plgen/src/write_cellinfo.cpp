// A small YAML summary of the cell for the flows (characterisation, reports, tiling).
#include <map>
#include <ostream>

#include "plgen/layout.hpp"

namespace plgen {

void write_cellinfo(const Layout& l, const RuleTable& rt, std::ostream& os) {
  char area[32];
  std::snprintf(area, sizeof area, "%.4f", rt.to_um(l.width) * rt.to_um(l.height));
  os << "name: " << l.name << "\nclass: " << l.cls << "\nsite: " << rt.text("slice.site") << "\n";
  os << "width_um: " << fmt_um(rt, l.width) << "\nheight_um: " << fmt_um(rt, l.height) << "\narea_um2: " << area << "\n";
  os << "tap_group_columns: " << rt.tap_group_columns() << "\n";
  if (!l.nearest_kit_cell.empty()) os << "nearest_kit_cell: " << l.nearest_kit_cell << "\n";
  if (!l.nets.empty()) {
    os << "nets: [";
    for (size_t i = 0; i < l.nets.size(); ++i) os << (i ? ", " : "") << l.nets[i];
    os << "]\n";
  }
  std::map<std::string, std::string> pins;
  for (const auto& p : l.pins)
    pins[p.name] = "{name: " + p.name + ", direction: " + p.direction + ", use: signal" +
                   (p.function.empty() ? "" : ", function: \"" + p.function + "\"") +
                   (p.clock ? ", clock: true" : "") + (p.pulse_of.empty() ? "" : ", pulse: " + p.pulse_of) +
                   (p.latch_enable.empty() ? "" : ", latch: {data: " + p.latch_data + ", enable: " + p.latch_enable + "}") +
                   "}";
  for (const auto& p : l.power)
    pins[p] = "{name: " + p + ", direction: inout, use: " + ((p == "VGND" || p == "VNB") ? "ground" : "power") + "}";
  os << "pins:\n";
  for (const auto& [_, line] : pins) os << "  - " << line << "\n";
  os << "devices:\n";
  for (const auto& d : l.devices)
    os << "  - {model: " << d.model << ", d: " << d.d << ", g: " << d.g << ", s: " << d.s << ", w_um: " << fmt_um(rt, d.w)
       << ", l_um: " << fmt_um(rt, d.l) << "}\n";
}

}  // namespace plgen
