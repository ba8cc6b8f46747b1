// Unit tests of plgen: rule checks at and one grid step past each limit, the
// refusal messages of broken stick sources (goldens in cases/*.ok, compared
// line by line), connectivity, and determinism of the writers.
#include <fstream>
#include <iostream>
#include <sstream>

#include "plgen/layout.hpp"

using namespace plgen;

static int failures = 0;
#define CHECK(c)                                                              \
  do {                                                                        \
    if (!(c)) {                                                               \
      std::cerr << __FILE__ << ":" << __LINE__ << ": CHECK failed: " #c "\n"; \
      ++failures;                                                             \
    }                                                                         \
  } while (0)

static bool has_rule(const std::vector<Violation>& v, const std::string& rule) {
  for (const auto& x : v)
    if (x.rule == rule) return true;
  return false;
}

// A bare layout: two li1 boxes (or met1, poly ...) at a chosen gap / width, far from the edges.
static Layout pair_layout(const RuleTable& rt, Layer layer, Coord width, Coord gap) {
  Layout l;
  l.name = "t";
  l.cls = "spacer";
  l.width = 40 * rt.length("slice.column_grid_um");
  l.height = rt.length("slice.bit_pitch_um");
  const Coord x0 = l.width / 4, y0 = l.height / 4, len = 200;
  l.shapes.push_back({layer, rect(x0, y0, x0 + width, y0 + len), "a", "", Shape::Role::plain});
  l.shapes.push_back({layer, rect(x0 + width + gap, y0, x0 + 2 * width + gap, y0 + len), "b", "", Shape::Role::plain});
  return l;
}

static void test_spacing_and_width(const RuleTable& rt) {
  struct Case {
    Layer layer;
    const char* width_rule;
    const char* space_rule;
  };
  for (const Case c : {Case{Layer::li1, "li.1", "li.3"}, Case{Layer::met1, "m1.1", "m1.2"}, Case{Layer::poly, "poly.1a", "poly.2"}}) {
    const Coord w = rt.rule(c.width_rule) + 20, s = rt.rule(c.space_rule);
    CHECK(!has_rule(check_rules(pair_layout(rt, c.layer, w, s), rt), c.space_rule));       // at the rule: clean
    CHECK(has_rule(check_rules(pair_layout(rt, c.layer, w, s - 1), rt), c.space_rule));    // one step below: caught
    const Coord ww = rt.rule(c.width_rule);
    CHECK(!has_rule(check_rules(pair_layout(rt, c.layer, ww, 2 * s), rt), c.width_rule));  // at the rule: clean
    CHECK(has_rule(check_rules(pair_layout(rt, c.layer, ww - 1, 2 * s), rt), c.width_rule));
  }
}

static std::string refusal(const std::string& stick, const RuleTable& rt) {
  try {
    build_layout(parse_stick(stick), rt);
  } catch (const RuleError& e) {
    return e.what();
  }
  return "accepted";
}

// cases/<name>.stk must be refused with the lines of cases/<name>.ok, each found in the message
static void test_goldens(const RuleTable& rt, const std::string& dir) {
  for (const char* name : {"w_below_difftap2", "gate_contact_on_output", "strip_outside_cell",
                           "unknown_keyword", "router_path", "gate_without_contact"}) {
    const std::string base = dir + "/cases/" + name;
    std::ifstream ok(base + ".ok");
    CHECK(ok.good());  // a missing golden fails
    std::string msg = refusal(base + ".stk", rt);
    // the message names the case file; strip the directory so goldens hold no paths
    for (size_t p; (p = msg.find(dir + "/cases/")) != std::string::npos;) msg.erase(p, dir.size() + 7);
    std::string line;
    int n = 0;
    while (std::getline(ok, line)) {
      if (line.empty()) continue;
      ++n;
      if (msg.find(line) == std::string::npos) {
        std::cerr << name << ": expected '" << line << "' in:\n" << msg << "\n";
        ++failures;
      }
    }
    CHECK(n > 0);
  }
}

static void test_cells(const RuleTable& rt, const std::string& dir) {
  const std::string inv = dir + "/../../cells/pl_inv_4/pl_inv_4.stk";
  const Layout l = build_layout(parse_stick(inv), rt);
  CHECK(check_rules(l, rt).empty());
  CHECK(check_connectivity(l, rt).empty());
  // two writes are byte-identical
  std::ostringstream a, b, c, d;
  write_mag(l, rt, a);
  write_mag(build_layout(parse_stick(inv), rt), rt, b);
  CHECK(a.str() == b.str());
  write_lef(l, rt, c);
  write_lef(l, rt, d);
  CHECK(c.str() == d.str());
  CHECK(a.str().find("timestamp 0") != std::string::npos);
  // a rule table with li.3 one grid step above the drawn A-to-Y gap refuses the cell
  Layout moved = l;
  for (auto& sh : moved.shapes)  // move the output strip towards the input pad by the slack
    if (sh.layer == Layer::li1 && sh.net == "Y") {
      const Coord gap = bp::xl(sh.r) - (rt.length("slice.column_grid_um") + rt.rule("li.1") / 2);
      const Coord shift = gap - rt.rule("li.3") + 1;
      sh.r = rect(bp::xl(sh.r) - shift, bp::yl(sh.r), bp::xh(sh.r) - shift, bp::yh(sh.r));
    }
  CHECK(has_rule(check_rules(moved, rt), "li.3"));
  // the tap group follows the latch-up distance
  CHECK(rt.tap_group_columns() == static_cast<int>(rt.length("tap_policy.latchup_distance_um") /
                                                   rt.length("slice.column_grid_um")) - 1);
}

static void test_connectivity(const RuleTable& rt) {
  Layout l = pair_layout(rt, Layer::li1, rt.rule("li.1"), 0);  // touching: nets a and b short
  CHECK(has_rule(check_connectivity(l, rt), "short"));
  Layout o = pair_layout(rt, Layer::li1, rt.rule("li.1"), rt.rule("li.3"));
  o.shapes[1].net = "a";  // one net in two pieces
  CHECK(has_rule(check_connectivity(o, rt), "open"));
  o.shapes[1].net = "b";
  CHECK(check_connectivity(o, rt).empty());
}

int main(int argc, char** argv) {
  if (argc < 3) {
    std::cerr << "usage: plgen_unit RULES TESTDIR\n";
    return 2;
  }
  const auto rt = RuleTable::load(argv[1]);
  const std::string dir = argv[2];
  test_spacing_and_width(rt);
  test_goldens(rt, dir);
  test_cells(rt, dir);
  test_connectivity(rt);
  bool offgrid = false;
  try {
    rt.to_units(0.0025, "half a grid step");
  } catch (const RuleError&) {
    offgrid = true;
  }
  CHECK(offgrid);
  std::cout << (failures ? "FAILED: " + std::to_string(failures) : std::string("ok")) << "\n";
  return failures ? 1 : 0;
}
