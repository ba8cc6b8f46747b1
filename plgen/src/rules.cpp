#include "plgen/rules.hpp"

#include <yaml-cpp/yaml.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <sstream>

namespace plgen {

namespace {
void flatten(const YAML::Node& n, const std::string& prefix,
             std::map<std::string, std::string>& flat,
             std::map<std::string, std::vector<std::string>>& lists) {
  if (n.IsMap()) {
    for (const auto& kv : n) {
      const std::string key = kv.first.as<std::string>();
      flatten(kv.second, prefix.empty() ? key : prefix + "." + key, flat, lists);
    }
  } else if (n.IsSequence()) {
    std::vector<std::string> v;
    for (const auto& e : n) v.push_back(e.as<std::string>());
    lists[prefix] = v;
  } else if (n.IsScalar()) {
    flat[prefix] = n.as<std::string>();
  }
}
}  // namespace

RuleTable RuleTable::load(const std::string& path) {
  RuleTable rt;
  YAML::Node root;
  try {
    root = YAML::LoadFile(path);
  } catch (const std::exception& e) {
    throw RuleError("cannot read rule table " + path + ": " + e.what());
  }
  flatten(root, "", rt.flat_, rt.lists_);
  rt.source_ = path;
  rt.kit_ = rt.text("kit");
  rt.grid_um_ = rt.value("grid_um");
  if (rt.grid_um_ <= 0) throw RuleError("rule table: grid_um must be positive");
  return rt;
}

bool RuleTable::has(const std::string& p) const { return flat_.count(p) || lists_.count(p); }

std::string RuleTable::text(const std::string& p) const {
  auto it = flat_.find(p);
  if (it == flat_.end()) throw RuleError("rule table " + source_ + " has no '" + p + "'");
  return it->second;
}

std::vector<std::string> RuleTable::list(const std::string& p) const {
  auto it = lists_.find(p);
  if (it == lists_.end()) throw RuleError("rule table " + source_ + " has no list '" + p + "'");
  return it->second;
}

double RuleTable::value(const std::string& p) const {
  const std::string t = text(p);
  try {
    size_t used = 0;
    double v = std::stod(t, &used);
    if (used != t.size()) throw std::invalid_argument(t);
    return v;
  } catch (const std::exception&) {
    throw RuleError("rule table: '" + p + "' is not a number: " + t);
  }
}

Coord RuleTable::to_units(double um, const std::string& what) const {
  const double u = um / grid_um_;
  const double r = std::round(u);
  if (std::fabs(u - r) > 1e-6) {
    std::ostringstream m;
    m << what << " = " << um << " um is off the " << grid_um_ << " um grid";
    throw RuleError(m.str());
  }
  return static_cast<Coord>(r);
}

Coord RuleTable::rule(const std::string& name) const {
  return to_units(value("rules." + name), "rule " + name);
}

Coord RuleTable::area_rule(const std::string& name) const {
  const double a = value("rules." + name) / (grid_um_ * grid_um_);
  return static_cast<Coord>(std::ceil(a - 1e-6));
}

Coord RuleTable::length(const std::string& p) const { return to_units(value(p), p); }

std::pair<Coord, Coord> RuleTable::range(const std::string& p) const {
  auto it = lists_.find(p);
  if (it == lists_.end() || it->second.size() != 2)
    throw RuleError("rule table: '" + p + "' must be a list of two lengths");
  return {to_units(std::stod(it->second[0]), p), to_units(std::stod(it->second[1]), p)};
}

std::string RuleTable::magic_device(const std::string& model) const {
  const std::string p = "devices.magic_type." + model;
  if (!flat_.count(p)) throw RuleError("device model '" + model + "' is not in the rule table's device list");
  return text(p);
}

std::string nokit_reason(const RuleTable& rt) {
  const std::string kit = rt.kit();
  if (kit != "sky130A") return "rule table for '" + kit + "'";
  const char* pdk = std::getenv("PDK");
  if (pdk && kit != pdk) return "PDK is '" + std::string(pdk) + "', the rule table's kit is '" + kit + "'";
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) return "PDK_ROOT is not set or empty";
  const std::string tech = std::string(root) + "/" + kit + "/libs.tech/magic/" + kit + ".tech";
  std::error_code ec;
  if (!std::filesystem::is_regular_file(tech, ec)) return "no " + kit + " under PDK_ROOT (" + kit + ".tech missing)";
  return "";
}

int RuleTable::tap_group_columns() const {
  // A diffusion at most latchup_distance from a tap column on either side.
  const Coord lu = length("tap_policy.latchup_distance_um");
  const Coord col = length("slice.column_grid_um");
  return static_cast<int>(lu / col) - 1;
}

}  // namespace plgen
