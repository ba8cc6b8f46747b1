// plgen: draws one cell from its stick source on the slice template.
//   plgen --rules rules/sky130_slice.yaml --stick cells/pl_inv_4/pl_inv_4.stk --out DIR
//         [--param NAME=VALUE ...]
// writes DIR/<cell>.mag, DIR/<cell>.lef and DIR/<cell>.cell.yaml; --param sets a param
// the source declares (param NAME VALUE), e.g. a stack's taper for the stack study;
//   plgen --rules ... --site-lef FILE   writes the site definition.
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "plgen/layout.hpp"

namespace {
int usage() {
  std::cerr << "usage: plgen --rules TABLE (--stick SRC --out DIR [--param NAME=VALUE ...] | --site-lef FILE)\n";
  return 2;
}

void write(const std::string& path, const std::string& text) {
  std::ofstream o(path, std::ios::binary);
  if (!o) throw plgen::RuleError("cannot write " + path);
  o << text;
  if (!o.flush()) throw plgen::RuleError("cannot write " + path);
}

}  // namespace

int main(int argc, char** argv) {
  std::string rules, stick, out, site;
  std::vector<std::string> params;
  for (int i = 1; i < argc; ++i) {
    const std::string a = argv[i];
    if (i + 1 >= argc) return usage();
    if (a == "--rules") rules = argv[++i];
    else if (a == "--stick") stick = argv[++i];
    else if (a == "--out") out = argv[++i];
    else if (a == "--site-lef") site = argv[++i];
    else if (a == "--param") params.push_back(argv[++i]);
    else return usage();
  }
  if (rules.empty() || (site.empty() && (stick.empty() || out.empty()))) return usage();
  try {
    const auto rt = plgen::RuleTable::load(rules);
    if (const std::string why = plgen::nokit_reason(rt); !why.empty()) {
      std::cerr << "plgen: nokit: " << why << "; plgen knows sky130A only\n";
      return 3;
    }
    if (!site.empty()) {
      std::ostringstream o;
      plgen::write_site_lef(rt, o);
      write(site, o.str());
      return 0;
    }
    std::map<std::string, double> overrides;
    for (const auto& p : params) {
      const auto eq = p.find('=');
      if (eq == std::string::npos || eq == 0) throw plgen::RuleError("--param " + p + ": NAME=VALUE");
      const std::string name = p.substr(0, eq), v = p.substr(eq + 1);
      size_t used = 0;
      double d = 0;
      try {
        d = std::stod(v, &used);
      } catch (const std::exception&) {
        used = 0;
      }
      if (used != v.size() || v.empty()) throw plgen::RuleError("--param " + p + ": " + v + " is not a number");
      if (overrides.count(name)) throw plgen::RuleError("--param " + name + " given twice");
      overrides[name] = d;
    }
    const auto sc = plgen::parse_stick(stick, rt, overrides);
    const auto l = plgen::build_layout(sc, rt);
    // every view is made before the first file is opened: a refusal writes nothing
    std::ostringstream mag, lef, info;
    plgen::write_mag(l, rt, mag);
    plgen::write_lef(l, rt, lef);
    plgen::write_cellinfo(l, rt, info);
    write(out + "/" + l.name + ".mag", mag.str());
    write(out + "/" + l.name + ".lef", lef.str());
    write(out + "/" + l.name + ".cell.yaml", info.str());
  } catch (const plgen::RuleError& e) {
    std::cerr << "plgen: " << e.what() << "\n";
    return 1;
  } catch (const std::exception& e) {  // a refusal all the same: exit 1, nothing written
    std::cerr << "plgen: " << e.what() << "\n";
    return 1;
  }
  return 0;
}
