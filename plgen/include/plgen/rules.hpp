// The rule table (rules/sky130_slice.yaml) seen in Magic internal units.
// Every length the generator draws comes through here; nothing is typed twice.
#pragma once
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace plgen {

using Coord = long long;  // internal units: one manufacturing grid step (0.005 um)

class RuleTable {
 public:
  static RuleTable load(const std::string& path);

  // A design rule by its manual name ("li.3"), in grid units; throws if absent or off-grid.
  Coord rule(const std::string& name) const;
  // An area rule ("li.6") in grid units squared, rounded up.
  Coord area_rule(const std::string& name) const;
  // Any other length of the table by a dotted path ("slice.nwell.bottom_um").
  Coord length(const std::string& path) const;
  std::pair<Coord, Coord> range(const std::string& path) const;
  double value(const std::string& path) const;
  std::string text(const std::string& path) const;
  std::vector<std::string> list(const std::string& path) const;
  bool has(const std::string& path) const;

  Coord to_units(double um, const std::string& what) const;
  double to_um(Coord u) const { return static_cast<double>(u) * grid_um_; }
  double grid_um() const { return grid_um_; }
  const std::string& kit() const { return kit_; }
  const std::string& source() const { return source_; }

  // Magic tile type for a device model name ("sky130_fd_pr__nfet_01v8" -> "nmos").
  std::string magic_device(const std::string& model) const;
  // Tap-column group size in columns, derived from the latch-up distance.
  int tap_group_columns() const;

 private:
  std::map<std::string, std::string> flat_;  // dotted path -> scalar text
  std::map<std::string, std::vector<std::string>> lists_;
  double grid_um_ = 0;
  std::string kit_;
  std::string source_;
};

// Why the kit a rule table draws for is not the one at hand, or "" when it is: the
// table's kit must be sky130A, installed (its Magic tech file under $PDK_ROOT), and a
// flow set up for another kit ($PDK) stops. Every plgen tool says nokit and stops then.
std::string nokit_reason(const RuleTable& rt);

struct RuleError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

}  // namespace plgen
