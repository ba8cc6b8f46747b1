// The cell's abstract: pins on their own shapes, everything else on li1/met1 as OBS.
#include <map>
#include <ostream>

#include "plgen/layout.hpp"

namespace plgen {

using namespace boost::polygon::operators;

namespace {
void rects(std::ostream& os, const RuleTable& rt, const PolySet& s, const char* indent) {
  for (const auto& r : rects_of(s))
    os << indent << "RECT " << fmt_um(rt, bp::xl(r)) << " " << fmt_um(rt, bp::yl(r)) << " " << fmt_um(rt, bp::xh(r))
       << " " << fmt_um(rt, bp::yh(r)) << " ;\n";
}

PolySet net_on(const Layout& l, Layer layer, const std::string& net) {
  PolySet s;
  for (const auto& sh : l.shapes)
    if (sh.layer == layer && sh.net == net) s.insert(sh.r);
  return s;
}

std::string area6(double a) {
  char b[32];
  std::snprintf(b, sizeof b, "%.6f", a);
  return b;
}
}  // namespace

void write_site_lef(const RuleTable& rt, std::ostream& os) {
  os << "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n";
  os << "SITE " << rt.text("slice.site") << "\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE "
     << fmt_um(rt, rt.length("slice.column_grid_um")) << " BY " << fmt_um(rt, rt.length("slice.bit_pitch_um"))
     << " ;\nEND " << rt.text("slice.site") << "\nEND LIBRARY\n";
}

void write_lef(const Layout& l, const RuleTable& rt, std::ostream& os) {
  const std::string cls = l.cls == "core" ? "CORE" : l.cls == "welltap" ? "CORE WELLTAP" : "CORE SPACER";
  os << "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n";
  os << "MACRO " << l.name << "\n  CLASS " << cls << " ;\n  FOREIGN " << l.name << " ;\n  ORIGIN 0.000 0.000 ;\n";
  os << "  SIZE " << fmt_um(rt, l.width) << " BY " << fmt_um(rt, l.height) << " ;\n";
  os << "  SYMMETRY X Y ;\n  SITE " << rt.text("slice.site") << " ;\n";

  std::map<std::string, std::string> pins;  // alphabetical, as the kit writes them
  std::map<std::string, bool> clock;         // a clock input or a pulse output: USE CLOCK
  for (const auto& p : l.pins) {
    pins[p.name] = p.direction;
    clock[p.name] = p.clock || !p.pulse_of.empty();
  }
  for (const auto& p : l.power) pins[p] = "";
  PolySet pin_li, pin_m1;
  for (const auto& [name, dir] : pins) {
    os << "  PIN " << name << "\n";
    if (!dir.empty()) {
      os << "    DIRECTION " << (dir == "input" ? "INPUT" : "OUTPUT") << " ;\n    USE " << (clock[name] ? "CLOCK" : "SIGNAL")
         << " ;\n";
      double gate = 0, diffa = 0;
      for (const auto& d : l.devices)
        if (d.g == name) gate += rt.to_um(d.w) * rt.to_um(d.l);
      for (const auto& sh : l.shapes)
        if ((sh.layer == Layer::ndiff || sh.layer == Layer::pdiff) && sh.net == name)
          diffa += rt.to_um(bp::delta(sh.r, bp::HORIZONTAL)) * rt.to_um(bp::delta(sh.r, bp::VERTICAL));
      if (gate > 0) os << "    ANTENNAGATEAREA " << area6(gate) << " ;\n";
      if (diffa > 0) os << "    ANTENNADIFFAREA " << area6(diffa) << " ;\n";
      // the pin is every li1 and met1 shape of its net
      const PolySet s = net_on(l, Layer::li1, name), m = net_on(l, Layer::met1, name);
      pin_li += s;
      pin_m1 += m;
      os << "    PORT\n      LAYER li1 ;\n";
      rects(os, rt, s, "        ");
      if (!m.empty()) {
        os << "      LAYER met1 ;\n";
        rects(os, rt, m, "        ");
      }
      os << "    END\n";
    } else {
      const bool ground = name == "VGND" || name == "VNB";
      os << "    DIRECTION INOUT ;\n    USE " << (ground ? "GROUND" : "POWER") << " ;\n";
      if (name == "VGND" || name == "VPWR") {
        os << "    SHAPE ABUTMENT ;\n";
        PolySet s;
        for (const auto& sh : l.shapes)
          if (sh.layer == Layer::met1 && sh.net == name && sh.role == Shape::Role::rail) s.insert(sh.r);
        pin_m1 += s;
        os << "    PORT\n      LAYER met1 ;\n";
        rects(os, rt, s, "        ");
        os << "    END\n";
      } else {
        os << "    PORT\n      LAYER " << (name == "VPB" ? "nwell" : "pwell") << " ;\n";
        rects(os, rt, net_on(l, name == "VPB" ? Layer::nwell : Layer::pwell, name), "        ");
        os << "    END\n";
      }
    }
    os << "  END " << name << "\n";
  }
  const PolySet obs_li = set_of(l.shapes, Layer::li1) - pin_li;
  const PolySet obs_m1 = set_of(l.shapes, Layer::met1) - pin_m1;
  os << "  OBS\n";
  if (!obs_li.empty()) {
    os << "      LAYER li1 ;\n";
    rects(os, rt, obs_li, "        ");
  }
  if (!obs_m1.empty()) {
    os << "      LAYER met1 ;\n";
    rects(os, rt, obs_m1, "        ");
  }
  // The cell's mcons, so that the block's router sets none of its own on or beside them
  // (an mcon of its access via half over one of ours is a cut longer than ct.1).
  const PolySet obs_mcon = set_of(l.shapes, Layer::mcon);
  if (!obs_mcon.empty()) {
    os << "      LAYER mcon ;\n";
    rects(os, rt, obs_mcon, "        ");
  }
  const PolySet obs_m2 = set_of(l.shapes, Layer::met2);
  if (!obs_m2.empty()) {
    os << "      LAYER met2 ;\n";
    rects(os, rt, obs_m2, "        ");
  }
  os << "  END\nEND " << l.name << "\nEND LIBRARY\n";
}

}  // namespace plgen
