// Symbolic stick source of one cell: devices on the column grid, nets and the
// layer of each connection. See cells/pl_inv_4/pl_inv_4.stk for the format. One line
// each: cell NAME, class core|welltap|spacer, columns N, and at most one
// nearest KITCELL (the kit cell its datasheet stands beside); then any number of
// pin, net NAME [NAME ...] (internal nets), strip, gatecontact, tap and connect lines.
#pragma once
#include <string>
#include <vector>

namespace plgen {

class RuleTable;

struct StickPin {
  std::string name;
  std::string direction;  // input | output
  std::string function;   // outputs only, Liberty syntax
  int line = 0;
};

// One diffusion strip: terms on column lines, gates on the centres between them.
struct StickStrip {
  char kind = 'n';                 // n | p
  std::string model;
  double w_um = 0, l_um = 0;
  int first_line = 0;              // column line of the first term
  std::vector<std::string> seq;    // term gate term gate ... term
  int line = 0;
};

struct StickGateContact {
  std::string net;
  int at_line = 0;                 // column line of the poly contact
  int line = 0;
};

struct StickTap {
  std::string kind;                // ptap | ntap
  std::string net;
  int column = 0;
  int line = 0;
};

// A named connection: anchors joined on one layer. Anchors: n@L, p@L (the
// contact stack of a term on column line L), gc@L (a gate contact), rail.
// A connection whose anchors do not share a column line is left to the router.
struct StickConnect {
  std::string net;
  std::string layer;
  std::vector<std::string> anchors;
  int line = 0;
};

// An internal net, declared with `net NAME ...`: every net a cell uses is a pin, a
// rail or one of these, so that a misspelt name is refused rather than drawn.
struct StickNet {
  std::string name;
  int line = 0;
};

struct StickCell {
  std::string name;
  std::string cls;                 // core | welltap | spacer
  int columns = 0;
  std::string nearest;             // the kit cell its datasheet stands beside; may be empty
  std::vector<StickPin> pins;
  std::vector<StickNet> nets;
  std::vector<StickStrip> strips;
  std::vector<StickGateContact> gate_contacts;
  std::vector<StickTap> taps;
  std::vector<StickConnect> connects;
  std::string path;
  int name_line = 0, cls_line = 0, columns_line = 0, nearest_line = 0;
};

// Parses and checks a stick source against the rule table; throws RuleError naming
// the file and line of the first thing refused. The path must be <name>/<name>.stk.
StickCell parse_stick(const std::string& path, const RuleTable& rt);
StickCell parse_stick_text(const std::string& text, const std::string& path, const RuleTable& rt);

}  // namespace plgen
