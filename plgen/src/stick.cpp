#include "plgen/stick.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>

#include "plgen/rules.hpp"

namespace plgen {

namespace {
std::vector<std::string> words(const std::string& s) {
  std::istringstream is(s);
  std::vector<std::string> w;
  std::string t;
  while (is >> t) w.push_back(t);
  return w;
}

[[noreturn]] void bad(const std::string& path, int line, const std::string& msg) {
  throw RuleError(path + ":" + std::to_string(line) + ": " + msg);
}

// The template draws these; a signal pin or an internal net of the same name would
// merge with a rail or a well in every extracted netlist.
const std::set<std::string> kPowerNames = {"VGND", "VPWR", "VNB", "VPB"};
// What a stick source may name without declaring it: the rails.
const std::set<std::string> kRails = {"VGND", "VPWR"};

// A cell name becomes a folder, a file stem and a Magic and LEF cell name.
bool is_cell_name(const std::string& s) {
  return !s.empty() && std::all_of(s.begin(), s.end(), [](char ch) {
    return (ch >= 'a' && ch <= 'z') || (ch >= '0' && ch <= '9') || ch == '_';
  });
}

bool ident_start(char ch) { return (ch >= 'A' && ch <= 'Z') || (ch >= 'a' && ch <= 'z') || ch == '_'; }
bool ident_char(char ch) { return ident_start(ch) || (ch >= '0' && ch <= '9'); }

// Pin and net names stand in Liberty functions, labels and netlists.
bool is_identifier(const std::string& s) {
  return !s.empty() && ident_start(s[0]) && std::all_of(s.begin(), s.end(), ident_char);
}

std::string fmt(const char* f, double v) {
  char b[48];
  std::snprintf(b, sizeof b, f, v);
  return b;
}

// key=value arguments after the positional ones; a keyword takes only its own keys, each once
std::map<std::string, std::string> kv(const std::vector<std::string>& w, size_t from,
                                      const std::vector<std::string>& keys, const std::string& path, int line) {
  std::map<std::string, std::string> m;
  for (size_t i = from; i < w.size(); ++i) {
    auto eq = w[i].find('=');
    if (eq == std::string::npos) bad(path, line, "expected key=value, got '" + w[i] + "'");
    const std::string k = w[i].substr(0, eq);
    if (std::find(keys.begin(), keys.end(), k) == keys.end()) {
      std::string takes;
      for (const auto& x : keys) takes += " " + x + "=";
      bad(path, line, "unknown key '" + k + "=' for " + w[0] + " (it takes" + takes + ")");
    }
    if (m.count(k)) bad(path, line, "key " + k + "= given twice");
    m[k] = w[i].substr(eq + 1);
  }
  return m;
}

int to_int(const std::string& v, const std::string& path, int line) {
  try {
    size_t used = 0;
    int i = std::stoi(v, &used);
    if (used != v.size()) throw std::invalid_argument(v);
    return i;
  } catch (const std::out_of_range&) {
    bad(path, line, "integer out of range: '" + v + "'");
  } catch (const std::exception&) {
    bad(path, line, "not an integer: '" + v + "'");
  }
}

double to_num(const std::string& v, const std::string& path, int line) {
  try {
    size_t used = 0;
    double d = std::stod(v, &used);
    if (used != v.size()) throw std::invalid_argument(v);
    return d;
  } catch (const std::exception&) {
    bad(path, line, "not a number: '" + v + "'");
  }
}

std::string need(const std::map<std::string, std::string>& m, const std::string& k,
                 const std::string& path, int line) {
  auto it = m.find(k);
  if (it == m.end()) bad(path, line, "missing " + k + "=");
  return it->second;
}

// A device length of the stick source in um, checked before it becomes grid units: 1e300
// or nan would overflow the conversion into a nonsense Coord. It must be finite, a whole
// number of `steps` grid steps, positive, and at most `most` grid steps (the limit the
// rule table entry `most_rule` sets; the builder and the rule checker see the finer ones).
double length_um(const std::string& key, const std::string& v, int steps, const std::string& why_steps,
                 Coord most, const std::string& most_rule, const std::string& most_what, const RuleTable& rt,
                 const std::string& path, int line) {
  const double um = to_num(v, path, line);
  if (!std::isfinite(um)) bad(path, line, key + "=" + v + " is not a finite length");
  const double g = steps * rt.grid_um();
  const double n = um / g;
  if (std::fabs(n - std::round(n)) > 1e-6)
    bad(path, line, key + "=" + v + " um is off the " + fmt("%g", g) + " um grid" + why_steps);
  if (std::round(n) < 1) bad(path, line, key + "=" + v + " is not a positive length");
  // compared in whole grid steps, so that a value equal to the limit passes exactly
  if (std::round(n) * steps > static_cast<double>(most))
    bad(path, line, "rule " + most_rule + ": " + key + "=" + v + " um is larger than " + most_what + " (" +
                        fmt("%.3f", rt.to_um(most)) + " um)");
  return um;
}

// Liberty function syntax: ! and ' invert, ^ is xor, & * and a space are and, | + are or,
// ( ) group, 0 and 1 are constants. Only whether it parses and what it names matters here.
class FunctionParser {
 public:
  FunctionParser(const std::string& text, std::function<void(const std::string&)> name,
                 std::function<void(const std::string&)> fail)
      : t_(text), name_(std::move(name)), fail_(std::move(fail)) {}

  void run() {
    skip();
    if (end()) fail_("is empty");
    any_or();
    skip();
    if (!end()) {
      if (t_[i_] == ')') fail_("unbalanced parentheses: ')' without '('");
      fail_(std::string("unexpected '") + t_[i_] + "'");
    }
  }

 private:
  bool end() const { return i_ >= t_.size(); }
  void skip() {
    while (!end() && t_[i_] == ' ') ++i_;
  }
  bool starts_operand() const {
    return !end() && (t_[i_] == '(' || t_[i_] == '!' || t_[i_] == '0' || t_[i_] == '1' || ident_start(t_[i_]));
  }
  void any_or() {
    any_and();
    for (skip(); !end() && (t_[i_] == '|' || t_[i_] == '+'); skip()) {
      ++i_;
      any_and();
    }
  }
  void any_and() {  // an operand after a space is an implicit and
    any_xor();
    for (skip();; skip()) {
      if (!end() && (t_[i_] == '&' || t_[i_] == '*')) {
        ++i_;
        any_xor();
      } else if (starts_operand()) {
        any_xor();
      } else {
        break;
      }
    }
  }
  void any_xor() {
    unary();
    for (skip(); !end() && t_[i_] == '^'; skip()) {
      ++i_;
      unary();
    }
  }
  void unary() {
    skip();
    if (!end() && t_[i_] == '!') {
      ++i_;
      unary();
      return;
    }
    primary();
    for (skip(); !end() && t_[i_] == '\''; skip()) ++i_;
  }
  void primary() {
    if (end()) fail_("ends where an operand is expected");
    const char ch = t_[i_];
    if (ch == '(') {
      ++i_;
      any_or();
      skip();
      if (end() || t_[i_] != ')') fail_("unbalanced parentheses: '(' not closed");
      ++i_;
    } else if (ch == '0' || ch == '1') {
      ++i_;
      if (!end() && ident_char(t_[i_])) fail_(std::string("unexpected '") + t_[i_] + "' after a constant");
    } else if (ident_start(ch)) {
      const size_t b = i_;
      while (!end() && ident_char(t_[i_])) ++i_;
      name_(t_.substr(b, i_ - b));
    } else {
      fail_(std::string("expected an operand, got '") + ch + "'");
    }
  }

  const std::string& t_;
  std::function<void(const std::string&)> name_, fail_;
  size_t i_ = 0;
};

// What needs the whole file: lines may come in any order.
class Checker {
 public:
  Checker(const StickCell& c, int last_line) : c_(c), last_(last_line) {}

  void run() {
    if (c_.name.empty()) fail(last_, "no 'cell' line");
    if (c_.cls.empty()) fail(last_, "no 'class' line");
    if (c_.columns == 0) fail(last_, "no 'columns' line");
    place();
    cls();
    for (const auto& p : c_.pins) pins_[p.name] = &p;
    nets();
    for (const auto& p : c_.pins)
      if (!p.function.empty()) function(p);
    for (const auto& p : c_.pins) sequential(p);
    ranges();
    overlaps();
  }

 private:
  [[noreturn]] void fail(int line, const std::string& msg) const { bad(c_.path, line, msg); }

  // The cell name names the output files: it must be the file's stem and its folder's
  // name (cells/<name>/<name>.stk), so that a cell line cannot write elsewhere.
  void place() const {
    namespace fs = std::filesystem;
    std::error_code ec;
    fs::path p = fs::absolute(fs::path(c_.path), ec);
    if (ec) p = fs::path(c_.path);
    p = p.lexically_normal();
    const std::string file = p.filename().string(), folder = p.parent_path().filename().string();
    if (file != c_.name + ".stk" || folder != c_.name)
      fail(c_.name_line, "cell " + c_.name + " must be drawn from " + c_.name + "/" + c_.name + ".stk, not from " +
                             folder + "/" + file);
  }

  void cls() const {
    const std::string of = " (class " + c_.cls + " on line " + std::to_string(c_.cls_line) + ")";
    if (c_.cls != "core") {
      std::vector<int> lines;
      for (const auto& s : c_.strips) lines.push_back(s.line);
      for (const auto& g : c_.gate_contacts) lines.push_back(g.line);
      if (!lines.empty()) fail(*std::min_element(lines.begin(), lines.end()), "a " + c_.cls + " cell carries no transistor" + of);
    }
    if (c_.cls == "spacer" && !c_.taps.empty()) fail(c_.taps.front().line, "a spacer cell carries no tap" + of);
    if (c_.cls == "welltap" && c_.taps.empty()) fail(c_.cls_line, "a welltap cell needs at least one tap");
    if (c_.cls == "core") {
      if (c_.strips.empty()) fail(c_.cls_line, "a core cell needs at least one strip");
      if (std::none_of(c_.pins.begin(), c_.pins.end(), [](const StickPin& p) { return p.direction == "output"; }))
        fail(c_.cls_line, "a core cell needs at least one output pin");
    }
  }

  // Every net used, a gate's included, is a pin, a rail or a declared net (a rail may
  // drive a gate: decap and tie cells tie theirs so); every declared net is used.
  void nets() const {
    std::map<std::string, int> declared;
    for (const auto& n : c_.nets) {
      auto p = pins_.find(n.name);
      if (p != pins_.end()) fail(n.line, "net " + n.name + " is also a pin (line " + std::to_string(p->second->line) + ")");
      declared[n.name] = n.line;
    }
    struct Use {
      int line;
      std::string net;
      bool gate;
    };
    std::vector<Use> uses;
    for (const auto& s : c_.strips)
      for (size_t i = 0; i < s.seq.size(); ++i) uses.push_back({s.line, term_net(s.seq[i]), i % 2 == 1});
    for (const auto& g : c_.gate_contacts) uses.push_back({g.line, g.net, true});
    for (const auto& t : c_.taps) uses.push_back({t.line, t.net, false});
    for (const auto& k : c_.connects) uses.push_back({k.line, k.net, false});
    std::stable_sort(uses.begin(), uses.end(), [](const Use& a, const Use& b) { return a.line < b.line; });
    std::set<std::string> used;
    for (const auto& u : uses) {
      const bool own = pins_.count(u.net) || declared.count(u.net);
      if (!own && !kRails.count(u.net))
        fail(u.line, std::string(u.gate ? "gate net " : "net ") + u.net +
                         " is not a pin, a rail (VGND VPWR) or a declared net (net NAME ...)");
      used.insert(u.net);
    }
    for (const auto& n : c_.nets)
      if (!used.count(n.name)) fail(n.line, "net " + n.name + " is declared but never used");
  }

  void function(const StickPin& p) const {
    const std::string what = "function '" + p.function + "'";
    FunctionParser(
        p.function,
        [&](const std::string& n) {
          auto it = pins_.find(n);
          if (it == pins_.end()) fail(p.line, what + " names " + n + ", which is not a pin");
          if (it->second->direction != "input")
            fail(p.line, what + " names " + n + ", an output pin: a function names input pins only");
        },
        [&](const std::string& m) { fail(p.line, what + ": " + m); })
        .run();
  }

  // A pulse's clock and a latch's enable are clock inputs; a latch's data an input.
  void sequential(const StickPin& p) const {
    auto input = [&](const std::string& n, bool clock, const std::string& role) {
      auto it = pins_.find(n);
      if (it == pins_.end()) fail(p.line, "pin " + p.name + ": its " + role + " " + n + " is not a pin");
      if (it->second->direction != "input") fail(p.line, "pin " + p.name + ": its " + role + " " + n + " is an output");
      if (clock && !it->second->clock)
        fail(p.line, "pin " + p.name + ": its " + role + " " + n + " is not a clock input (pin " + n + " input clock)");
    };
    if (!p.pulse_of.empty()) input(p.pulse_of, true, "clock");
    if (!p.latch_enable.empty()) {
      input(p.latch_data, false, "data");
      input(p.latch_enable, true, "enable");
    }
  }

  // Same messages as the builder's, which keeps its own checks.
  void ranges() const {
    for (const auto& s : c_.strips) {
      strip_number(c_, s.fingers, s.line);
      if (!s.taper.empty()) {
        strip_number(c_, s.taper, s.line);
        bool has = false;
        for (size_t i = 0; i < s.seq.size(); i += 2) has |= term_net(s.seq[i]) == s.taper_from;
        if (!has) fail(s.line, "from=" + s.taper_from + ": the taper counts from a term of the strip, and none is " +
                                   s.taper_from);
      }
      const double f = strip_number(c_, s.fingers, s.line);
      if (f != std::floor(f) || f < 1 || f > 64) fail(s.line, "fingers=" + s.fingers + ": a whole number from 1 to 64");
      const long long last = strip_last_line(s, c_);
      if (s.first_line < 0 || last > c_.columns) fail(s.line, "rule slice: strip runs outside the cell's column lines");
    }
    for (const auto& g : c_.gate_contacts)
      if (g.at_line < 0 || g.at_line > c_.columns) fail(g.line, "rule slice: gate contact outside the cell");
    for (const auto& t : c_.taps)
      if (t.column < 0 || t.column >= c_.columns) fail(t.line, "rule slice: tap outside the cell");
  }

  // Two strips of a kind on shared column lines would draw one diffusion while the cell
  // summary lists the devices of both.
  void overlaps() const {
    auto span = [&](const StickStrip& s) {
      return std::to_string(s.first_line) + "-" + std::to_string(strip_last_line(s, c_));
    };
    for (size_t j = 0; j < c_.strips.size(); ++j)
      for (size_t i = 0; i < j; ++i) {
        const StickStrip &a = c_.strips[i], &b = c_.strips[j];
        const int al = strip_last_line(a, c_);
        const int bl = strip_last_line(b, c_);
        if (a.kind == b.kind && a.first_line <= bl && b.first_line <= al)
          fail(b.line, std::string(1, b.kind) + " strip on column lines " + span(b) + " overlaps the " +
                           std::string(1, a.kind) + " strip of line " + std::to_string(a.line) + " (column lines " +
                           span(a) + ")");
      }
  }

  const StickCell& c_;
  const int last_;
  std::map<std::string, const StickPin*> pins_;
};
}  // namespace

// The rule table's devices.clock_pmos stands on the clock path only: every gate of a
// strip of that model is a clock input or a net driven by a device whose gate is on the
// clock path (its channel's non-rail terms). A cell holding one draws no hvtp (the
// builder's template), so no devices.logic_pmos may stand beside it.
void check_clock_path(const StickCell& c, const RuleTable& rt) {
  const std::string clock_pmos = rt.text("devices.clock_pmos"), logic_pmos = rt.text("devices.logic_pmos");
  std::set<std::string> cone;
  for (const auto& p : c.pins)
    if (p.clock) cone.insert(p.name);
  for (bool grew = true; grew;) {
    grew = false;
    for (const auto& s : c.strips)
      for (size_t i = 1; i + 1 < s.seq.size(); i += 2) {
        if (!cone.count(s.seq[i])) continue;
        for (const auto& t : {term_net(s.seq[i - 1]), term_net(s.seq[i + 1])})
          if (!kRails.count(t) && cone.insert(t).second) grew = true;
      }
  }
  const StickStrip* clocked = nullptr;
  for (const auto& s : c.strips) {
    if (s.model != clock_pmos) continue;
    if (!clocked) clocked = &s;
    for (size_t i = 1; i < s.seq.size(); i += 2)
      if (!cone.count(s.seq[i]))
        bad(c.path, s.line, "rule devices.clock_pmos: " + clock_pmos + " stands on the clock path only, and gate " +
                                s.seq[i] + " is not on it (" +
                                (cone.empty() ? std::string("the cell has no clock input: pin NAME input clock")
                                              : "nets reached from the clock inputs through gates and channels") + ")");
  }
  if (clocked)
    for (const auto& s : c.strips)
      if (s.model == logic_pmos)
        bad(c.path, s.line, "rule devices: " + logic_pmos + " needs hvtp, which a cell with " + clock_pmos +
                                " (line " + std::to_string(clocked->line) + ") does not draw");
}

StickCell parse_stick_text(const std::string& text, const std::string& path, const RuleTable& rt,
                           const std::map<std::string, double>& overrides) {
  StickCell c;
  c.path = path;
  // Wider than two tap groups, a diffusion in the middle stands farther than the
  // latch-up distance from the tap columns on either side.
  const int most_columns = 2 * rt.tap_group_columns();
  const Coord col = rt.length("slice.column_grid_um");
  std::map<std::string, int> pin_at, net_at, param_at;
  // a tapered or fingered strip whose fingers are a param: widths are checked when drawn
  const int most_fingers = 64;
  std::istringstream in(text);
  std::string raw;
  int ln = 0;
  auto once = [&](int& first, const std::string& k) {
    if (first) bad(path, ln, "a second '" + k + "' line (the first is line " + std::to_string(first) + ")");
    first = ln;
  };
  while (std::getline(in, raw)) {
    ++ln;
    const auto hash = raw.find('#');
    const std::string body = hash == std::string::npos ? raw : raw.substr(0, hash);
    // A ':' separates keyword arguments from a sequence (strip, connect).
    const auto colon = body.find(':');
    const std::string head = colon == std::string::npos ? body : body.substr(0, colon);
    const std::vector<std::string> tail =
        colon == std::string::npos ? std::vector<std::string>{} : words(body.substr(colon + 1));
    const auto w = words(head);
    if (w.empty() && colon == std::string::npos) continue;
    const std::string k = w.empty() ? "" : w[0];
    if (colon != std::string::npos && k != "strip" && k != "connect")
      bad(path, ln, "':' belongs to strip and connect lines only");
    if (k == "cell") {
      if (w.size() != 2) bad(path, ln, "cell NAME");
      once(c.name_line, k);
      if (!is_cell_name(w[1])) bad(path, ln, "cell name '" + w[1] + "' must match [a-z0-9_]+");
      c.name = w[1];
    } else if (k == "class") {
      if (w.size() != 2 || (w[1] != "core" && w[1] != "welltap" && w[1] != "spacer"))
        bad(path, ln, "class core|welltap|spacer");
      once(c.cls_line, k);
      c.cls = w[1];
    } else if (k == "columns") {
      if (w.size() != 2) bad(path, ln, "columns N");
      once(c.columns_line, k);
      c.columns = to_int(w[1], path, ln);
      if (c.columns < 1) bad(path, ln, "columns must be at least 1");
      if (c.columns > most_columns)
        bad(path, ln, "rule tap_policy.latchup_distance_um: columns " + w[1] + " is more than " +
                          std::to_string(most_columns) + ", two tap groups: diffusion would stand farther than the "
                          "latch-up distance from any tap column");
    } else if (k == "nearest") {
      if (w.size() != 2) bad(path, ln, "nearest KITCELL");
      once(c.nearest_line, k);
      if (!is_cell_name(w[1])) bad(path, ln, "nearest kit cell '" + w[1] + "' must match [a-z0-9_]+");
      c.nearest = w[1];
    } else if (k == "pin") {
      const std::string form =
          "pin NAME input [clock] | pin NAME output (function EXPR | pulse CLOCK | latch DATA enable ENABLE)";
      if (w.size() < 3 || (w[2] != "input" && w[2] != "output")) bad(path, ln, form);
      StickPin p;
      p.name = w[1];
      p.direction = w[2];
      p.line = ln;
      if (p.direction == "input") {
        if (w.size() == 4 && w[3] == "clock")
          p.clock = true;
        else if (w.size() >= 4 && w[3] == "function")
          bad(path, ln, "an input pin has no function");
        else if (w.size() != 3)
          bad(path, ln, form);
      } else if (w.size() >= 5 && w[3] == "function") {
        for (size_t i = 4; i < w.size(); ++i) p.function += (i > 4 ? " " : "") + w[i];
      } else if (w.size() == 5 && w[3] == "pulse") {
        p.pulse_of = w[4];
      } else if (w.size() == 7 && w[3] == "latch" && w[5] == "enable") {
        p.latch_data = w[4];
        p.latch_enable = w[6];
      } else if (w.size() == 3) {
        bad(path, ln, "an output pin needs a function, a pulse or a latch");
      } else {
        bad(path, ln, form);
      }
      if (!is_identifier(p.name)) bad(path, ln, "pin name '" + p.name + "' must match [A-Za-z_][A-Za-z0-9_]*");
      if (kPowerNames.count(p.name))
        bad(path, ln, "pin " + p.name + ": VGND VPWR VNB VPB are the template's power pins, not signal pins");
      if (pin_at.count(p.name))
        bad(path, ln, "pin " + p.name + " declared twice (first on line " + std::to_string(pin_at[p.name]) + ")");
      pin_at[p.name] = ln;
      c.pins.push_back(p);
    } else if (k == "net") {
      if (w.size() < 2) bad(path, ln, "net NAME [NAME ...]");
      for (size_t i = 1; i < w.size(); ++i) {
        if (!is_identifier(w[i])) bad(path, ln, "net name '" + w[i] + "' must match [A-Za-z_][A-Za-z0-9_]*");
        if (kPowerNames.count(w[i]))
          bad(path, ln, "net " + w[i] + ": VGND VPWR VNB VPB are the template's power nets, not internal nets");
        if (net_at.count(w[i]))
          bad(path, ln, "net " + w[i] + " declared twice (first on line " + std::to_string(net_at[w[i]]) + ")");
        net_at[w[i]] = ln;
        c.nets.push_back({w[i], ln});
      }
    } else if (k == "strip") {
      // strip n|p MODEL w=.. l=.. line=L [pitch=P] [taper=ALPHA from=NET] [fingers=N] : term gate term ...
      if (w.size() < 3 || (w[1] != "n" && w[1] != "p")) bad(path, ln, "strip n|p MODEL w= l= line= : seq");
      auto m = kv(w, 3, {"w", "l", "line", "pitch", "taper", "from", "fingers"}, path, ln);
      StickStrip s;
      s.kind = w[1][0];
      s.model = w[2];
      s.fingers = m.count("fingers") ? m["fingers"] : "1";
      int fingers_literal = 0;  // a number of fingers known here (not a param)
      if (!s.fingers.empty() && std::isdigit(static_cast<unsigned char>(s.fingers[0]))) {
        fingers_literal = to_int(s.fingers, path, ln);
        if (fingers_literal < 1) bad(path, ln, "fingers=" + s.fingers + ": at least one finger");
      } else if (!is_identifier(s.fingers)) {
        bad(path, ln, "fingers=" + s.fingers + " is not a number or a param name");
      }
      const std::string region = s.kind == 'n' ? "slice.nmos_region_um" : "slice.pmos_region_um";
      const auto r = rt.range(region);
      // the total width: each finger must fit the region (checked again per device, tapered)
      const Coord most = (r.second - r.first) * std::max(1, fingers_literal ? fingers_literal : most_fingers);
      s.w_um = length_um("w", need(m, "w", path, ln), 1, "", most, region,
                         std::string("the ") + (s.kind == 'n' ? "nmos" : "pmos") + " region's height" +
                             (fingers_literal > 1 ? " times its fingers" : ""),
                         rt, path, ln);
      if (m.count("pitch")) {
        s.pitch = to_int(m["pitch"], path, ln);
        if (s.pitch < 1 || s.pitch > 4) bad(path, ln, "pitch=" + m["pitch"] + ": 1 to 4 columns from term to term");
      }
      // a gate stands between two terms pitch columns apart
      s.l_um = length_um("l", need(m, "l", path, ln), 2, " (a gate is centred on its column centre)", col * s.pitch,
                         "slice.column_grid_um",
                         s.pitch == 1 ? std::string("the column pitch")
                                      : "the term pitch (pitch=" + std::to_string(s.pitch) + " columns)",
                         rt, path, ln);
      s.first_line = to_int(need(m, "line", path, ln), path, ln);
      if (m.count("taper") != m.count("from")) bad(path, ln, "taper= and from= go together");
      if (m.count("taper")) {
        s.taper = m["taper"];
        s.taper_from = m["from"];
        if (!is_identifier(s.taper)) to_num(s.taper, path, ln);
      }
      s.seq = tail;
      s.line = ln;
      if (s.seq.size() < 3 || s.seq.size() % 2 == 0) bad(path, ln, "a strip is term gate term [gate term ...]");
      for (size_t i = 0; i < s.seq.size(); ++i) {
        if (!uncontacted(s.seq[i])) continue;
        if (i % 2 == 1) bad(path, ln, "gate " + s.seq[i] + ": only a term is written ~net (no contact)");
        if (i == 0 || i + 1 == s.seq.size())
          bad(path, ln, "term " + s.seq[i] + " ends the strip: an end term has its contact");
      }
      c.strips.push_back(s);
    } else if (k == "gatecontact") {
      if (w.size() != 3 && w.size() != 4) bad(path, ln, "gatecontact NET line=L [side=c|n]");
      auto m = kv(w, 2, {"line", "side"}, path, ln);
      StickGateContact g{w[1], to_int(need(m, "line", path, ln), path, ln), ln};
      if (m.count("side")) {
        if (m["side"] != "c" && m["side"] != "n") bad(path, ln, "side=" + m["side"] + ": c or n");
        g.side = m["side"][0];
      }
      c.gate_contacts.push_back(g);
    } else if (k == "tap") {
      if (w.size() != 4 || (w[1] != "ptap" && w[1] != "ntap")) bad(path, ln, "tap ptap|ntap NET column=C");
      auto m = kv(w, 3, {"column"}, path, ln);
      c.taps.push_back({w[1], w[2], to_int(need(m, "column", path, ln), path, ln), ln});
    } else if (k == "connect") {
      if (w.size() < 2) bad(path, ln, "connect NET [LAYER ...] : anchor anchor ...");
      if (tail.size() < 1) bad(path, ln, "connect needs anchors after ':'");
      StickConnect sc{w[1], {}, tail, ln};
      for (size_t i = 2; i < w.size(); ++i) {
        if (w[i] == "met2")
          bad(path, ln, "layer met2 is kept for the select and clock lines that cross slices (rule table layers.cross)");
        if (w[i] != "poly" && w[i] != "li1" && w[i] != "met1")
          bad(path, ln, "layer '" + w[i] + "': a connection may use poly, li1 and met1");
        if (std::find(sc.layers.begin(), sc.layers.end(), w[i]) != sc.layers.end())
          bad(path, ln, "layer " + w[i] + " named twice");
        sc.layers.push_back(w[i]);
      }
      c.connects.push_back(sc);
    } else if (k == "param") {
      if (w.size() != 3) bad(path, ln, "param NAME VALUE");
      if (!is_identifier(w[1])) bad(path, ln, "param name '" + w[1] + "' must match [A-Za-z_][A-Za-z0-9_]*");
      if (param_at.count(w[1]))
        bad(path, ln, "param " + w[1] + " declared twice (first on line " + std::to_string(param_at[w[1]]) + ")");
      const double v = to_num(w[2], path, ln);
      if (!std::isfinite(v) || v <= 0) bad(path, ln, "param " + w[1] + "=" + w[2] + " is not a positive number");
      param_at[w[1]] = ln;
      c.params.push_back({w[1], v, ln});
    } else {
      bad(path, ln, "unknown keyword '" + k + "'");
    }
  }
  for (const auto& [name, v] : overrides) {
    auto it = std::find_if(c.params.begin(), c.params.end(), [&](const StickParam& p) { return p.name == name; });
    if (it == c.params.end()) throw RuleError(path + ": --param " + name + ": the source declares no param " + name);
    if (!std::isfinite(v) || v <= 0) throw RuleError(path + ": --param " + name + " must be a positive number");
    it->value = v;
  }
  Checker(c, ln).run();
  check_clock_path(c, rt);
  return c;
}

StickCell parse_stick(const std::string& path, const RuleTable& rt, const std::map<std::string, double>& overrides) {
  std::ifstream f(path);
  if (!f) throw RuleError("cannot read stick source " + path);
  std::stringstream ss;
  ss << f.rdbuf();
  return parse_stick_text(ss.str(), path, rt, overrides);
}

bool uncontacted(const std::string& term) { return !term.empty() && term[0] == '~'; }
std::string term_net(const std::string& term) { return uncontacted(term) ? term.substr(1) : term; }

double strip_number(const StickCell& c, const std::string& text, int line) {
  for (const auto& p : c.params)
    if (p.name == text) return p.value;
  if (!text.empty() && (std::isdigit(static_cast<unsigned char>(text[0])) || text[0] == '.')) {
    const double v = to_num(text, c.path, line);
    if (!std::isfinite(v) || v <= 0) bad(c.path, line, "'" + text + "' is not a positive number");
    return v;
  }
  bad(c.path, line, "'" + text + "' is not a number or a param of the source (param NAME VALUE)");
}

int strip_last_line(const StickStrip& s, const StickCell& c) {
  const long long f = static_cast<long long>(std::llround(strip_number(c, s.fingers, s.line)));
  const long long gates = static_cast<long long>(s.seq.size() / 2) * f;
  const long long last = s.first_line + gates * s.pitch;
  return static_cast<int>(std::max<long long>(std::min<long long>(last, 1LL << 30), -(1LL << 30)));
}

}  // namespace plgen
