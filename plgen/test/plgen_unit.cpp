// Unit tests of plgen: rule checks at and one grid step past each limit, the
// refusal messages of broken stick sources (goldens in cases/<case>/<case>.ok,
// compared line by line), connectivity, and determinism of the writers.
#include <algorithm>
#include <cmath>
#include <map>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include "plgen/layout.hpp"
#include "unit_check.hpp"

using namespace plgen;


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

// One shape with a notch: the pair of pair_layout joined by a bridge of the layer's
// width at their bottom, the gap above it a notch of one net (what the router once drew
// beside the room it reserves over a pin's gate contact, and Magic flagged).
static Layout notch_layout(const RuleTable& rt, Layer layer, Coord width, Coord gap) {
  Layout l = pair_layout(rt, layer, width, gap);
  for (auto& sh : l.shapes) sh.net = "a";
  const Rect& a = l.shapes[0].r;
  l.shapes.push_back({layer, rect(bp::xh(a), bp::yl(a), bp::xh(a) + gap, bp::yl(a) + width), "a", "",
                      Shape::Role::plain});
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
    CHECK(!has_rule(check_rules(notch_layout(rt, c.layer, w, s), rt), c.space_rule));      // a notch at the rule: clean
    CHECK(has_rule(check_rules(notch_layout(rt, c.layer, w, s - 1), rt), c.space_rule));   // one step below: caught
    const Coord ww = rt.rule(c.width_rule);
    CHECK(!has_rule(check_rules(pair_layout(rt, c.layer, ww, 2 * s), rt), c.width_rule));  // at the rule: clean
    CHECK(has_rule(check_rules(pair_layout(rt, c.layer, ww - 1, 2 * s), rt), c.width_rule));
  }
}

static std::string refusal(const std::string& stick, const RuleTable& rt) {
  try {
    build_layout(parse_stick(stick, rt), rt);
  } catch (const RuleError& e) {
    return e.what();
  }
  return "accepted";
}

// Every folder cases/<case>/ holds <case>.stk, which must be refused with each line of
// <case>.ok found in the message. A folder without its .ok, or with an empty one, fails:
// a golden that expects nothing would pass anything.
static void test_goldens(const RuleTable& rt, const std::string& dir) {
  namespace fs = std::filesystem;
  std::vector<std::string> cases;
  for (const auto& e : fs::directory_iterator(dir + "/cases"))
    if (e.is_directory()) cases.push_back(e.path().filename().string());
  std::sort(cases.begin(), cases.end());
  CHECK(!cases.empty());
  for (const auto& name : cases) {
    const std::string base = dir + "/cases/" + name + "/" + name;
    if (!fs::is_regular_file(base + ".stk") || !fs::is_regular_file(base + ".ok")) {
      std::cerr << name << ": a case folder holds " << name << ".stk and " << name << ".ok\n";
      ++failures;
      continue;
    }
    std::ifstream ok(base + ".ok");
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
    if (n == 0) {
      std::cerr << name << ": " << name << ".ok expects nothing\n";
      ++failures;
    }
  }
}

static std::string text_refusal(const std::string& text, const std::string& path, const RuleTable& rt) {
  try {
    parse_stick_text(text, path, rt);
  } catch (const RuleError& e) {
    return e.what();
  }
  return "accepted";
}

static bool refused_with(const std::string& text, const std::string& path, const RuleTable& rt,
                         const std::string& part) {
  const std::string m = text_refusal(text, path, rt);
  if (m.find(part) != std::string::npos) return true;
  std::cerr << "expected '" << part << "' in: " << m << "\n";
  return false;
}

static void replace(std::string& s, const std::string& a, const std::string& b) {
  const auto p = s.find(a);
  if (p == std::string::npos) throw std::logic_error("no '" + a + "' in the test's text");
  s.replace(p, a.size(), b);
}

// A series stack with an internal node: the net keyword, and what the summary says.
static const char* kStack =
    "cell pl_t\nclass core\ncolumns 4\nnearest sky130_fd_sc_hd__inv_1\n"
    "pin A input\npin Y output function !A\nnet n1\n"
    "strip n sky130_fd_pr__nfet_01v8     w=1.30 l=0.15 line=1 : Y A n1 A VGND\n"
    "strip p sky130_fd_pr__pfet_01v8_hvt w=2.00 l=0.15 line=1 : Y A VPWR\n"
    "gatecontact A line=2\nconnect A li1 : gc@2\nconnect Y li1 : n@1 p@1\n"
    "connect VGND li1 : n@3 rail\nconnect VPWR li1 : p@2 rail\n";

static void test_stick_checks(const RuleTable& rt) {
  const std::string at = "pl_t/pl_t.stk";
  const std::string stack = kStack;
  const StickCell sc = parse_stick_text(stack, at, rt);
  CHECK(sc.nearest == "sky130_fd_sc_hd__inv_1");
  CHECK(sc.nets.size() == 1 && sc.nets[0].name == "n1" && sc.nets[0].line == 7);
  const Layout l = build_layout(sc, rt);
  std::ostringstream info;
  write_cellinfo(l, rt, info);
  CHECK(info.str().find("\nnearest_kit_cell: sky130_fd_sc_hd__inv_1\n") != std::string::npos);
  CHECK(info.str().find("\nnets: [n1]\n") != std::string::npos);
  CHECK(l.devices.size() == 3);
  {  // without its declaration the internal node is a misspelt net
    std::string t = stack;
    replace(t, "net n1\n", "");
    CHECK(refused_with(t, at, rt, "pl_t/pl_t.stk:7: net n1 is not a pin, a rail (VGND VPWR) or a declared net"));
  }
  {  // no nets, no nearest: no such keys in the summary
    std::ostringstream plain;
    Layout m = l;
    m.nets.clear();
    m.nearest_kit_cell.clear();
    write_cellinfo(m, rt, plain);
    CHECK(plain.str().find("nets:") == std::string::npos && plain.str().find("nearest_kit_cell") == std::string::npos);
  }

  // the cell name is the file's stem and its folder's name
  CHECK(refused_with(stack, "other/pl_t.stk", rt, "other/pl_t.stk:1: cell pl_t must be drawn from pl_t/pl_t.stk"));
  CHECK(refused_with(stack, "pl_t/other.stk", rt, "pl_t/other.stk:1: cell pl_t must be drawn from pl_t/pl_t.stk"));
  CHECK(refused_with(stack, "pl_t/pl_t.txt", rt, "must be drawn from pl_t/pl_t.stk"));

  // Liberty functions that parse, and ones that do not
  const std::string four = "pin B input\npin C input\npin D input\npin Y output function !A\n";
  for (const char* f : {"!A", "A'", "(A&B)|C", "A B", "A*B+C^D", "!(A | 0) 1", "(A+B)' C", "A ^ !B", "((A))", "A!B"}) {
    std::string t = stack;
    replace(t, "pin Y output function !A\n", four);
    replace(t, "function !A", std::string("function ") + f);
    const std::string m = text_refusal(t, at, rt);
    if (m != "accepted") std::cerr << "function " << f << ": " << m << "\n";
    CHECK(m == "accepted");
  }
  for (const char* f : {"A B)", "(A", "A &", "A + + B", "A 2", "Y", "E", "A | ()", "10", "A''(", "A,B", "A\"B"}) {
    std::string t = stack;
    replace(t, "pin Y output function !A\n", four);
    replace(t, "function !A", std::string("function ") + f);
    const std::string m = text_refusal(t, at, rt);
    if (m.find("function '") == std::string::npos) std::cerr << "function " << f << ": " << m << "\n";
    CHECK(m.find("pl_t/pl_t.stk:9: function '") != std::string::npos);
  }

  // columns: two tap groups fit, one column more does not (the limit comes from the rule table)
  const int most = 2 * rt.tap_group_columns();
  const std::string fill = "cell pl_t\nclass spacer\ncolumns ";
  CHECK(text_refusal(fill + std::to_string(most) + "\n", at, rt) == "accepted");
  CHECK(build_layout(parse_stick_text(fill + std::to_string(most) + "\n", at, rt), rt).width ==
        most * rt.length("slice.column_grid_um"));
  CHECK(refused_with(fill + std::to_string(most + 1) + "\n", at, rt,
                     "pl_t/pl_t.stk:3: rule tap_policy.latchup_distance_um: columns " + std::to_string(most + 1)));

  // w up to its device region's height, l up to the column pitch; one step more is refused
  for (const char kind : {'n', 'p'}) {
    const std::string region = kind == 'n' ? "slice.nmos_region_um" : "slice.pmos_region_um";
    const auto r = rt.range(region);
    const std::string was = kind == 'n' ? "w=1.30" : "w=2.00";
    std::string t = stack;
    replace(t, was, "w=" + fmt_um(rt, r.second - r.first));
    CHECK(text_refusal(t, at, rt) == "accepted");
    t = stack;
    replace(t, was, "w=" + fmt_um(rt, r.second - r.first + 1));
    CHECK(refused_with(t, at, rt, "rule " + region + ": w="));
  }
  const Coord col = rt.length("slice.column_grid_um");
  std::string t = stack;
  replace(t, "l=0.15", "l=" + fmt_um(rt, col));
  CHECK(text_refusal(t, at, rt) == "accepted");
  t = stack;
  replace(t, "l=0.15", "l=" + fmt_um(rt, col + 2));
  CHECK(refused_with(t, at, rt, "pl_t/pl_t.stk:8: rule slice.column_grid_um: l="));
  for (const char* v : {"inf", "-inf", "nan", "1e400", "0", "-0.15", "1e-300"}) {
    t = stack;
    replace(t, "l=0.15", std::string("l=") + v);
    CHECK(refused_with(t, at, rt, "pl_t/pl_t.stk:8: "));
  }
}

static void test_cells(const RuleTable& rt, const std::string& dir) {
  const std::string inv = dir + "/../../cells/pl_inv_4/pl_inv_4.stk";
  const Layout l = build_layout(parse_stick(inv, rt), rt);
  CHECK(check_rules(l, rt).empty());
  CHECK(check_connectivity(l, rt).empty());
  // two writes are byte-identical
  std::ostringstream a, b, c, d;
  write_mag(l, rt, a);
  write_mag(build_layout(parse_stick(inv, rt), rt), rt, b);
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

// The stack features of the stick format on pl_nand4_4's source: the taper's widths
// (alpha^i from the output, rounded to the grid) at the source's alpha and at another
// one given as a param, gates on column lines at pitch=2, the step of a tapered
// diffusion poly.7 beyond the wider gate, terms without contacts, and fingers.
static void test_stack_features(const RuleTable& rt, const std::string& dir) {
  const std::string src = dir + "/../../cells/pl_nand4_4/pl_nand4_4.stk";
  const StickCell sc = parse_stick(src, rt);
  double alpha = 0;
  for (const auto& p : sc.params)
    if (p.name == "alpha") alpha = p.value;
  CHECK(alpha > 1);
  auto nmos = [&](const Layout& l) {
    std::map<std::string, Coord> w;
    for (const auto& d : l.devices)
      if (d.model == rt.text("devices.logic_nmos")) w[d.g] = d.w;
    return w;
  };
  auto expect = [&](double a, const StickStrip& s, int i) {
    return static_cast<Coord>(std::llround(s.w_um * std::pow(a, i) / rt.grid_um()));
  };
  const StickStrip* ns = nullptr;
  for (const auto& s : sc.strips)
    if (s.kind == 'n') ns = &s;
  CHECK(ns != nullptr && ns->taper == "alpha" && ns->taper_from == "Y");
  const Layout l = build_layout(sc, rt);
  CHECK(check_rules(l, rt).empty());
  CHECK(check_connectivity(l, rt).empty());
  auto w = nmos(l);
  // D is next to Y (i = 0), A next to VGND (i = 3)
  CHECK(w["D"] == expect(alpha, *ns, 0) && w["C"] == expect(alpha, *ns, 1) && w["B"] == expect(alpha, *ns, 2) &&
        w["A"] == expect(alpha, *ns, 3));
  // another alpha through --param: widths follow, the layout stays clean
  const StickCell sc2 = parse_stick(src, rt, {{"alpha", 1.1}});
  const Layout l2 = build_layout(sc2, rt);
  CHECK(check_rules(l2, rt).empty());
  w = nmos(l2);
  CHECK(w["D"] == expect(1.1, *ns, 0) && w["A"] == expect(1.1, *ns, 3));
  // an unknown param is refused
  bool refused = false;
  try {
    parse_stick(src, rt, {{"beta", 1.1}});
  } catch (const RuleError& e) {
    refused = std::string(e.what()).find("--param beta: the source declares no param beta") != std::string::npos;
  }
  CHECK(refused);
  // pitch=2: gates on column lines; the step stands poly.7 beyond the wider gate
  const Coord col = rt.length("slice.column_grid_um");
  std::vector<Coord> gx;
  for (const auto& sh : l.shapes)
    if (sh.layer == Layer::nchan) gx.push_back((bp::xl(sh.r) + bp::xh(sh.r)) / 2);
  std::sort(gx.begin(), gx.end());
  CHECK(gx.size() == 4);
  for (size_t i = 0; i < gx.size(); ++i) CHECK(gx[i] == static_cast<Coord>(2 + 2 * i) * col);
  // the n1 term (between A and B) is two rects: A's height for poly.7, then B's
  std::vector<Rect> n1;
  for (const auto& sh : l.shapes)
    if (sh.layer == Layer::ndiff && sh.net == "n1") n1.push_back(sh.r);
  CHECK(n1.size() == 2);
  if (n1.size() == 2) {
    const Rect& tall = bp::delta(n1[0], bp::VERTICAL) > bp::delta(n1[1], bp::VERTICAL) ? n1[0] : n1[1];
    CHECK(bp::delta(tall, bp::HORIZONTAL) == rt.rule("poly.7") && bp::delta(tall, bp::VERTICAL) == expect(alpha, *ns, 3));
  }
  // ~n1 has no contact and no li1
  for (const auto& sh : l.shapes) CHECK(!(sh.net == "n1" && (sh.layer == Layer::licon_ndiff || sh.layer == Layer::li1)));
  // fingers=2 in a cell twice as wide: eight nmos of half the widths, the copy mirrored
  // (D next to the shared Y term again) and its inner nets its own
  const std::string text =
      "cell pl_nand4_4\nclass core\ncolumns 18\npin A input\npin B input\npin C input\npin D input\n"
      "pin Y output function !(A&B&C&D)\nnet n1 n2 n3\nparam alpha " + std::to_string(alpha) + "\n"
      "strip n sky130_fd_pr__nfet_01v8 w=" + fmt_um(rt, rt.to_units(ns->w_um, "w")) +
      " l=0.18 line=1 pitch=2 taper=alpha from=Y fingers=2 : VGND A ~n1 B ~n2 C ~n3 D Y\n"
      "strip p sky130_fd_pr__pfet_01v8_hvt w=2.00 l=0.25 line=1 pitch=2 : "
      "VPWR A Y B VPWR C Y D VPWR D Y C VPWR B Y A VPWR\n";
  std::string more;
  for (int g = 2; g <= 16; g += 2) {
    const char* net[] = {"A", "B", "C", "D", "D", "C", "B", "A"};
    more += "gatecontact " + std::string(net[g / 2 - 1]) + " line=" + std::to_string(g) + "\n";
  }
  more += "connect A : gc@2 gc@16\nconnect B : gc@4 gc@14\nconnect C : gc@6 gc@12\nconnect D : gc@8 gc@10\n";
  more += "connect Y : n@9 p@3 p@7 p@11 p@15\nconnect VGND li1 : n@1 rail\nconnect VGND li1 : n@17 rail\n";
  for (int v : {1, 5, 9, 13, 17}) more += "connect VPWR li1 : p@" + std::to_string(v) + " rail\n";
  const Layout lf = build_layout(parse_stick_text(text + more, "pl_nand4_4/pl_nand4_4.stk", rt), rt);
  CHECK(check_rules(lf, rt).empty());
  CHECK(check_connectivity(lf, rt).empty());
  int n = 0;
  bool renamed = false;
  for (const auto& d : lf.devices)
    if (d.model == rt.text("devices.logic_nmos")) {
      ++n;
      if (d.g == "A") CHECK(d.w == static_cast<Coord>(std::llround(ns->w_um * std::pow(alpha, 3) / 2 / rt.grid_um())));
      renamed |= d.s == "n1_f2" || d.d == "n1_f2";
    }
  CHECK(n == 8 && renamed);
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
  test_stick_checks(rt);
  test_cells(rt, dir);
  test_connectivity(rt);
  test_stack_features(rt, dir);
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
