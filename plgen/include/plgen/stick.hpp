// Symbolic stick source of one cell: devices on the column grid, nets and the
// layer of each connection. See cells/pl_inv_4/pl_inv_4.stk for the format.
#pragma once
#include <string>
#include <vector>

namespace plgen {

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

struct StickCell {
  std::string name;
  std::string cls;                 // core | welltap | spacer
  int columns = 0;
  std::vector<StickPin> pins;
  std::vector<StickStrip> strips;
  std::vector<StickGateContact> gate_contacts;
  std::vector<StickTap> taps;
  std::vector<StickConnect> connects;
  std::string path;
};

StickCell parse_stick(const std::string& path);
StickCell parse_stick_text(const std::string& text, const std::string& path);

}  // namespace plgen
