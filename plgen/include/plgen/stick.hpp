// Symbolic stick source of one cell: devices on the column grid, nets and the
// layer of each connection. See cells/pl_inv_4/pl_inv_4.stk for the format. One line
// each: cell NAME, class core|welltap|spacer, columns N, and at most one
// nearest KITCELL (the kit cell its datasheet stands beside); then any number of
// pin, net NAME [NAME ...] (internal nets), strip, gatecontact, tap and connect lines.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace plgen {

class RuleTable;

// A pin: pin NAME input [clock] | pin NAME output (function EXPR | pulse CLOCK |
// latch DATA enable ENABLE). A clock input starts the clock path, the only place a
// devices.clock_pmos may stand. An output is combinational (function, Liberty syntax),
// a pulse (high for a while after each rising edge of the clock input CLOCK), or the
// output of a latch (follows the input DATA while the clock input ENABLE is high, and
// holds while it is low).
struct StickPin {
  std::string name;
  std::string direction;  // input | output
  std::string function;   // combinational outputs only, Liberty syntax
  int line = 0;
  bool clock = false;     // inputs only
  std::string pulse_of;   // a pulse output: its clock input
  std::string latch_data, latch_enable;  // a latch output: its data and enable inputs
};

// One diffusion strip: terms on column lines `pitch` apart (pitch=1: gates on the column
// centres between them; pitch=2: gates on the column lines between, which leaves room
// for a longer gate or a step in the diffusion). A term written ~net has no contact: the
// shared diffusion of a series stack.
//
// Widths: w is each device's total width. taper=ALPHA from=NET sizes a series stack
// exponentially: the device at position i from the nearest term of NET (the output)
// gets w * ALPHA^i, i.e. alpha^i (W/L) at one L; ALPHA is a number or a param name.
// fingers=N draws the sequence N times, each copy mirrored against the last and sharing
// its end term, every device as N fingers of w/N (a width that does not fit the device
// region takes more fingers). Widths are rounded to the grid.
struct StickStrip {
  char kind = 'n';                 // n | p
  std::string model;
  double w_um = 0, l_um = 0;
  int first_line = 0;              // column line of the first term
  int pitch = 1;                   // columns from one term to the next
  std::string taper;               // empty: no taper; a number or a param name
  std::string taper_from;          // the net the taper counts from
  std::string fingers = "1";       // a number or a param name
  std::vector<std::string> seq;    // term gate term gate ... term
  int line = 0;
};

// A named number of the source (param NAME VALUE), which plgen --param NAME=VALUE may
// change: how the stack study regenerates a cell at another taper.
struct StickParam {
  std::string name;
  double value = 0;
  int line = 0;
};

// A poly contact. side=c (the default): on the gate-contact row between the regions,
// joined to every gate of its net that has no contact of its own on its column line;
// side=n: just above the end of the n gate on its column line (licon.14 from its
// diffusion), joined to that gate only, so that the n and p gates of one column line
// may carry different nets (a transmission gate's), the p gate taking the row. (No
// p side: the poly contact would stand in the psdm band, which licon.9 forbids.)
struct StickGateContact {
  std::string net;
  int at_line = 0;                 // column line of the poly contact
  int line = 0;
  char side = 'c';                 // c | n
};

struct StickTap {
  std::string kind;                // ptap | ntap
  std::string net;
  int column = 0;
  int line = 0;
};

// A named connection, routed by the maze router (plgen/router.hpp), straight or not:
// connect NET [LAYER ...] : ANCHOR ANCHOR ... Anchors: n@L, p@L (the contact stack of a
// term on column line L), gc@L (a gate contact), rail (the net's rail). The layers are
// those the router may use (poly li1 met1); none given, the rule table's
// routing.data_layers.
struct StickConnect {
  std::string net;
  std::vector<std::string> layers;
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
  std::vector<StickParam> params;
  std::string path;
  int name_line = 0, cls_line = 0, columns_line = 0, nearest_line = 0;
};

// Parses and checks a stick source against the rule table; throws RuleError naming
// the file and line of the first thing refused. The path must be <name>/<name>.stk.
// overrides: NAME -> value, each naming a param of the source (plgen --param).
StickCell parse_stick(const std::string& path, const RuleTable& rt,
                      const std::map<std::string, double>& overrides = {});
StickCell parse_stick_text(const std::string& text, const std::string& path, const RuleTable& rt,
                           const std::map<std::string, double>& overrides = {});

// A strip's number that may name a param (taper, fingers): its value.
double strip_number(const StickCell& c, const std::string& text, int line);
// Column lines of a strip's terms, all fingers drawn, first to last.
int strip_last_line(const StickStrip& s, const StickCell& c);
// A term with no contact is written ~net.
bool uncontacted(const std::string& term);
std::string term_net(const std::string& term);

}  // namespace plgen
