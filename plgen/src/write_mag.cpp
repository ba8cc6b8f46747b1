// Magic .mag text: one tile type per drawn region, planes kept free of overlaps
// (a contact type owns both of its planes), no timestamp, no paths.
#include <map>
#include <ostream>

#include "plgen/layout.hpp"

namespace plgen {

using namespace boost::polygon::operators;

namespace {
void section(std::ostream& os, const std::string& type, const PolySet& s) {
  auto rs = rects_of(s);
  if (rs.empty()) return;
  os << "<< " << type << " >>\n";
  for (const auto& r : rs) os << "rect " << bp::xl(r) << " " << bp::yl(r) << " " << bp::xh(r) << " " << bp::yh(r) << "\n";
}

const char* magic_layer(Layer l) {
  switch (l) {
    case Layer::nwell: return "nwell";
    case Layer::pwell: return "pwell";
    case Layer::li1: return "locali";
    case Layer::met1: return "metal1";
    case Layer::met2: return "metal2";
    default: return "?";
  }
}

std::string hint(const Rect& r) {
  return std::to_string(bp::xl(r)) + " " + std::to_string(bp::yl(r)) + " " + std::to_string(bp::xh(r)) + " " +
         std::to_string(bp::yh(r));
}
}  // namespace

void write_mag(const Layout& l, const RuleTable& rt, std::ostream& os) {
  if (rt.grid_um() * 2 != 0.01) throw RuleError("write_mag: magscale 1 2 needs a 0.005 um grid");
  auto S = [&](Layer x) { return set_of(l.shapes, x); };
  os << "magic\ntech " << rt.kit() << "\nmagscale 1 2\ntimestamp 0\n";
  section(os, "nwell", S(Layer::nwell));
  section(os, "pwell", S(Layer::pwell));
  // channels by device model
  std::map<std::string, PolySet> chans;
  PolySet allchan;
  for (const auto& sh : l.shapes)
    if (sh.layer == Layer::nchan || sh.layer == Layer::pchan) {
      chans[rt.magic_device(sh.model)].insert(sh.r);
      allchan.insert(sh.r);
    }
  for (auto& [type, s] : chans) section(os, type, s);
  section(os, "ndiff", S(Layer::ndiff) - S(Layer::licon_ndiff));
  section(os, "pdiff", S(Layer::pdiff) - S(Layer::licon_pdiff));
  section(os, "psubdiff", S(Layer::ptap) - S(Layer::licon_ptap));
  section(os, "nsubdiff", S(Layer::ntap) - S(Layer::licon_ntap));
  section(os, "ndiffc", S(Layer::licon_ndiff));
  section(os, "pdiffc", S(Layer::licon_pdiff));
  section(os, "psubdiffcont", S(Layer::licon_ptap));
  section(os, "nsubdiffcont", S(Layer::licon_ntap));
  section(os, "poly", S(Layer::poly) - allchan - S(Layer::licon_poly));
  section(os, "polycont", S(Layer::licon_poly));
  const PolySet cuts = S(Layer::licon_ndiff) + S(Layer::licon_pdiff) + S(Layer::licon_ptap) + S(Layer::licon_ntap) +
                       S(Layer::licon_poly) + S(Layer::mcon);
  section(os, "locali", S(Layer::li1) - cuts);
  section(os, "viali", S(Layer::mcon));
  section(os, "metal1", S(Layer::met1) - S(Layer::mcon) - S(Layer::via1));
  section(os, "via1", S(Layer::via1));
  section(os, "metal2", S(Layer::met2) - S(Layer::via1));

  // ports numbered in alphabetical order of their names, as the kit's cells do
  std::map<std::string, std::string> kinds;  // name -> "signal input" ...
  for (const auto& p : l.pins) kinds[p.name] = "signal " + p.direction;
  for (const auto& p : l.power) kinds[p] = (p == "VGND" || p == "VNB") ? "ground bidirectional" : "power bidirectional";
  std::map<std::string, int> num;
  int k = 0;
  for (const auto& [n, _] : kinds) num[n] = ++k;
  os << "<< labels >>\n";
  std::vector<Label> labels = l.labels;
  std::stable_sort(labels.begin(), labels.end(), [](const Label& a, const Label& b) { return a.net < b.net; });
  for (const auto& lb : labels) {
    if (!kinds.count(lb.net)) continue;
    const bool rail = lb.layer == Layer::met1;
    os << "flabel " << magic_layer(lb.layer) << " s " << hint(lb.r) << " 0 FreeSans 200 0 0 0 " << lb.net << "\n";
    os << "port " << num[lb.net] << " nsew " << kinds[lb.net] << (rail ? " abutment" : "") << "\n";
  }
  os << "<< properties >>\n";
  os << "string FIXED_BBOX 0 0 " << l.width << " " << l.height << "\n";
  os << "string LEFclass " << (l.cls == "core" ? "CORE" : l.cls == "welltap" ? "CORE WELLTAP" : "CORE SPACER") << "\n";
  os << "string LEFsite " << rt.text("slice.site") << "\n";
  os << "string LEFsymmetry X Y\n";
  if (l.has_nsdm) os << "string MASKHINTS_NSDM " << hint(l.nsdm_hint) << "\n";
  if (l.has_psdm) os << "string MASKHINTS_PSDM " << hint(l.psdm_hint) << "\n";
  if (l.has_hvtp) os << "string MASKHINTS_HVTP " << hint(l.hvtp_hint) << "\n";
  os << "<< end >>\n";
}

}  // namespace plgen
