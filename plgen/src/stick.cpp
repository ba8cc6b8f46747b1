#include "plgen/stick.hpp"

#include <fstream>
#include <map>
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

// key=value arguments after the positional ones
std::map<std::string, std::string> kv(const std::vector<std::string>& w, size_t from,
                                      const std::string& path, int line) {
  std::map<std::string, std::string> m;
  for (size_t i = from; i < w.size(); ++i) {
    auto eq = w[i].find('=');
    if (eq == std::string::npos) bad(path, line, "expected key=value, got '" + w[i] + "'");
    m[w[i].substr(0, eq)] = w[i].substr(eq + 1);
  }
  return m;
}

int to_int(const std::string& v, const std::string& path, int line) {
  try {
    size_t used = 0;
    int i = std::stoi(v, &used);
    if (used != v.size()) throw std::invalid_argument(v);
    return i;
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
}  // namespace

StickCell parse_stick_text(const std::string& text, const std::string& path) {
  StickCell c;
  c.path = path;
  std::istringstream in(text);
  std::string raw;
  int ln = 0;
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
    if (w.empty()) continue;
    const std::string& k = w[0];
    if (k == "cell") {
      if (w.size() != 2) bad(path, ln, "cell NAME");
      c.name = w[1];
    } else if (k == "class") {
      if (w.size() != 2 || (w[1] != "core" && w[1] != "welltap" && w[1] != "spacer"))
        bad(path, ln, "class core|welltap|spacer");
      c.cls = w[1];
    } else if (k == "columns") {
      if (w.size() != 2) bad(path, ln, "columns N");
      c.columns = to_int(w[1], path, ln);
      if (c.columns < 1) bad(path, ln, "columns must be at least 1");
    } else if (k == "pin") {
      if (w.size() < 3 || (w[2] != "input" && w[2] != "output")) bad(path, ln, "pin NAME input|output [function EXPR]");
      StickPin p{w[1], w[2], "", ln};
      if (w.size() >= 5 && w[3] == "function") {
        for (size_t i = 4; i < w.size(); ++i) p.function += (i > 4 ? " " : "") + w[i];
      } else if (w.size() != 3) {
        bad(path, ln, "pin NAME input|output [function EXPR]");
      }
      if (p.direction == "output" && p.function.empty()) bad(path, ln, "an output pin needs a function");
      c.pins.push_back(p);
    } else if (k == "strip") {
      // strip n|p MODEL w=.. l=.. line=L : term gate term ...
      if (w.size() < 3 || (w[1] != "n" && w[1] != "p")) bad(path, ln, "strip n|p MODEL w= l= line= : seq");
      auto m = kv(w, 3, path, ln);
      StickStrip s;
      s.kind = w[1][0];
      s.model = w[2];
      s.w_um = to_num(need(m, "w", path, ln), path, ln);
      s.l_um = to_num(need(m, "l", path, ln), path, ln);
      s.first_line = to_int(need(m, "line", path, ln), path, ln);
      s.seq = tail;
      s.line = ln;
      if (s.seq.size() < 3 || s.seq.size() % 2 == 0) bad(path, ln, "a strip is term gate term [gate term ...]");
      c.strips.push_back(s);
    } else if (k == "gatecontact") {
      if (w.size() != 3) bad(path, ln, "gatecontact NET line=L");
      auto m = kv(w, 2, path, ln);
      c.gate_contacts.push_back({w[1], to_int(need(m, "line", path, ln), path, ln), ln});
    } else if (k == "tap") {
      if (w.size() != 4 || (w[1] != "ptap" && w[1] != "ntap")) bad(path, ln, "tap ptap|ntap NET column=C");
      auto m = kv(w, 3, path, ln);
      c.taps.push_back({w[1], w[2], to_int(need(m, "column", path, ln), path, ln), ln});
    } else if (k == "connect") {
      if (w.size() != 3) bad(path, ln, "connect NET LAYER : anchor anchor ...");
      if (tail.size() < 1) bad(path, ln, "connect needs anchors after ':'");
      c.connects.push_back({w[1], w[2], tail, ln});
    } else {
      bad(path, ln, "unknown keyword '" + k + "'");
    }
  }
  if (c.name.empty()) bad(path, ln, "no 'cell' line");
  if (c.cls.empty()) bad(path, ln, "no 'class' line");
  if (c.columns == 0) bad(path, ln, "no 'columns' line");
  return c;
}

StickCell parse_stick(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw RuleError("cannot read stick source " + path);
  std::stringstream ss;
  ss << f.rdbuf();
  return parse_stick_text(ss.str(), path);
}

}  // namespace plgen
