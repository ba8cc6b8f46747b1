// plgen: draws one cell from its stick source on the slice template.
//   plgen --rules rules/sky130_slice.yaml --stick cells/pl_inv_4/pl_inv_4.stk --out DIR
// writes DIR/<cell>.mag, DIR/<cell>.lef and DIR/<cell>.cell.yaml;
//   plgen --rules ... --site-lef FILE   writes the site definition.
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <string>

#include "plgen/layout.hpp"

namespace {
int usage() {
  std::cerr << "usage: plgen --rules TABLE (--stick SRC --out DIR | --site-lef FILE)\n";
  return 2;
}

template <class F>
void write(const std::string& path, F f) {
  std::ofstream o(path, std::ios::binary);
  if (!o) throw plgen::RuleError("cannot write " + path);
  f(o);
}
}  // namespace

int main(int argc, char** argv) {
  std::string rules, stick, out, site;
  for (int i = 1; i < argc; ++i) {
    const std::string a = argv[i];
    if (i + 1 >= argc) return usage();
    if (a == "--rules") rules = argv[++i];
    else if (a == "--stick") stick = argv[++i];
    else if (a == "--out") out = argv[++i];
    else if (a == "--site-lef") site = argv[++i];
    else return usage();
  }
  if (rules.empty() || (site.empty() && (stick.empty() || out.empty()))) return usage();
  try {
    const auto rt = plgen::RuleTable::load(rules);
    // The rule table is the kit's; a flow set up for another kit stops here.
    const char* pdk = std::getenv("PDK");
    if (rt.kit() != "sky130A" || (pdk && *pdk && rt.kit() != pdk)) {
      std::cerr << "plgen: nokit: rule table for '" << rt.kit() << "', kit '" << (pdk ? pdk : "") << "'; plgen knows sky130A only\n";
      return 3;
    }
    if (!site.empty()) {
      write(site, [&](std::ostream& o) { plgen::write_site_lef(rt, o); });
      return 0;
    }
    const auto sc = plgen::parse_stick(stick);
    const auto l = plgen::build_layout(sc, rt);
    write(out + "/" + l.name + ".mag", [&](std::ostream& o) { plgen::write_mag(l, rt, o); });
    write(out + "/" + l.name + ".lef", [&](std::ostream& o) { plgen::write_lef(l, rt, o); });
    write(out + "/" + l.name + ".cell.yaml", [&](std::ostream& o) { plgen::write_cellinfo(l, rt, o); });
  } catch (const plgen::RuleError& e) {
    std::cerr << "plgen: " << e.what() << "\n";
    return 1;
  }
  return 0;
}
