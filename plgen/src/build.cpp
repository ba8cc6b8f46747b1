// Draws a cell on the slice template from its stick source.
#include <algorithm>
#include <map>
#include <set>
#include <sstream>

#include "plgen/layout.hpp"

namespace plgen {

using namespace boost::polygon::operators;

const char* layer_name(Layer l) {
  switch (l) {
    case Layer::nwell: return "nwell";
    case Layer::pwell: return "pwell";
    case Layer::ndiff: return "ndiff";
    case Layer::pdiff: return "pdiff";
    case Layer::ptap: return "ptap";
    case Layer::ntap: return "ntap";
    case Layer::nchan: return "nfet";
    case Layer::pchan: return "pfet";
    case Layer::poly: return "poly";
    case Layer::licon_ndiff: return "licon(ndiff)";
    case Layer::licon_pdiff: return "licon(pdiff)";
    case Layer::licon_ptap: return "licon(ptap)";
    case Layer::licon_ntap: return "licon(ntap)";
    case Layer::licon_poly: return "licon(poly)";
    case Layer::li1: return "li1";
    case Layer::mcon: return "mcon";
    case Layer::met1: return "met1";
  }
  return "?";
}

PolySet set_of(const std::vector<Shape>& shapes, Layer l) {
  PolySet s;
  for (const auto& sh : shapes)
    if (sh.layer == l) s.insert(sh.r);
  return s;
}

std::vector<Rect> rects_of(const PolySet& s) {
  std::vector<Rect> out;
  s.get_rectangles(out);
  std::sort(out.begin(), out.end(), [](const Rect& a, const Rect& b) {
    auto ka = std::make_tuple(bp::yl(a), bp::xl(a), bp::yh(a), bp::xh(a));
    auto kb = std::make_tuple(bp::yl(b), bp::xl(b), bp::yh(b), bp::xh(b));
    return ka < kb;
  });
  return out;
}

std::string fmt_um(const RuleTable& rt, Coord u) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.3f", rt.to_um(u));
  std::string s(buf);
  return s == "-0.000" ? "0.000" : s;
}

namespace {

Coord half(Coord v, const std::string& what) {
  if (v % 2) throw RuleError(what + " must be an even number of grid steps to be centred on a line");
  return v / 2;
}

struct Term {     // the contact stack of one strip term
  char kind;
  int line;
  std::string net;
  Rect li;
};

class Builder {
 public:
  Builder(const StickCell& s, const RuleTable& rt) : s_(s), rt_(rt) {}

  Layout run() {
    L_.name = s_.name;
    L_.cls = s_.cls;
    col_ = rt_.length("slice.column_grid_um");
    L_.height = rt_.length("slice.bit_pitch_um");
    L_.width = col_ * s_.columns;
    L_.pins = s_.pins;
    for (const auto& n : s_.nets) L_.nets.push_back(n.name);
    L_.nearest_kit_cell = s_.nearest;
    template_shapes();
    for (const auto& st : s_.strips) strip(st);
    for (const auto& gc : s_.gate_contacts) gate_contact(gc);
    join_gates();
    for (const auto& t : s_.taps) tap(t);
    for (const auto& c : s_.connects) connect(c);
    labels();
    return L_;
  }

 private:
  [[noreturn]] void fail(int line, const std::string& rule, const std::string& msg) const {
    throw RuleError(s_.path + ":" + std::to_string(line) + ": rule " + rule + ": " + msg);
  }
  void add(Layer l, Rect r, const std::string& net, Shape::Role role = Shape::Role::plain,
           const std::string& model = "") {
    L_.shapes.push_back(Shape{l, r, net, model, role});
  }

  void template_shapes() {
    const Coord W = L_.width, H = L_.height;
    const Coord m1h = half(rt_.length("slice.rails.met1_width_um"), "slice.rails.met1_width_um");
    const Coord lih = half(rt_.length("slice.rails.li1_width_um"), "slice.rails.li1_width_um");
    const Coord ct = half(rt_.rule("ct.1"), "ct.1");
    if (rt_.text("slice.rails.VGND") != "bottom" || rt_.text("slice.rails.VPWR") != "top")
      throw RuleError("rule table: the slice template has VGND at the bottom and VPWR on top");
    for (auto [net, y] : {std::pair<std::string, Coord>{"VGND", 0}, {"VPWR", H}}) {
      add(Layer::met1, rect(0, y - m1h, W, y + m1h), net, Shape::Role::rail);
      add(Layer::li1, rect(0, y - lih, W, y + lih), net, Shape::Role::rail);
      if (rt_.text("slice.rails.mcon_every_column") == "true")
        for (int c = 0; c < s_.columns; ++c) {
          const Coord cx = c * col_ + col_ / 2;
          add(Layer::mcon, rect(cx - ct, y - ct, cx + ct, y + ct), net, Shape::Role::rail);
        }
    }
    const bool tapcell = s_.cls == "welltap";
    const Coord nwb = rt_.length("slice.nwell.bottom_um");
    const Coord nwt = rt_.length("slice.nwell.top_overhang_um");
    const Coord nws = rt_.length("slice.nwell.side_overhang_um");
    add(Layer::nwell, rect(-nws, nwb, W + nws, H + nwt), tapcell ? "VPWR" : "VPB");
    const Coord pm = rt_.length("slice.pwell_margin_um");
    const Coord nsdm_top = rt_.length("slice.nsdm_top_um");
    const Coord psdm_bottom = rt_.length("slice.psdm_bottom_um");
    L_.pwell = rect(pm, pm, W - pm, nsdm_top);
    add(Layer::pwell, L_.pwell, tapcell ? "VGND" : "VNB");
    const Coord io = rt_.length("slice.implant_overhang_um");
    if (tapcell) {
      const Coord in = rt_.length("slice.tap.implant_inset_um");
      L_.psdm_hint = rect(0, in, W, rt_.length("slice.tap.psdm_top_um"));
      L_.nsdm_hint = rect(0, rt_.length("slice.tap.nsdm_bottom_um"), W, H - in);
      L_.power = {"VGND", "VPWR"};
    } else {
      L_.nsdm_hint = rect(0, -io, W, nsdm_top);
      L_.psdm_hint = rect(0, psdm_bottom, W, H + io);
      L_.hvtp_hint = rect(0, rt_.length("slice.hvtp_bottom_um"), W, H - io);
      bool any_clock_pfet = false;
      for (const auto& st : s_.strips)
        if (st.model == rt_.text("devices.clock_pmos")) any_clock_pfet = true;
      L_.has_hvtp = !any_clock_pfet;
      L_.power = {"VGND", "VNB", "VPB", "VPWR"};
    }
    L_.has_nsdm = L_.has_psdm = true;
  }

  void strip(const StickStrip& st) {
    const std::string want = st.kind == 'n' ? rt_.text("devices.logic_nmos") : rt_.text("devices.logic_pmos");
    if (st.model != want && !(st.kind == 'p' && st.model == rt_.text("devices.clock_pmos")))
      fail(st.line, "devices", "model " + st.model + " is not allowed in a " + std::string(1, st.kind) + " strip");
    rt_.magic_device(st.model);
    const Coord w = rt_.to_units(st.w_um, "w"), l = rt_.to_units(st.l_um, "l");
    if (w < rt_.rule("difftap.2")) fail(st.line, "difftap.2", "w " + fmt_um(rt_, w) + " < " + fmt_um(rt_, rt_.rule("difftap.2")));
    const auto region = rt_.range(st.kind == 'n' ? "slice.nmos_region_um" : "slice.pmos_region_um");
    if (w > region.second - region.first)
      fail(st.line, st.kind == 'n' ? "slice.nmos_region_um" : "slice.pmos_region_um",
           "w " + fmt_um(rt_, w) + " does not fit the device region");
    // n devices sit on the rail side of the region, p devices on theirs: the gap between
    // them keeps the gate-contact row.
    const Coord y0 = st.kind == 'n' ? region.first : region.second - w;
    const Coord y1 = y0 + w;
    const Coord lh = half(l, "l");
    const Coord ch = half(rt_.rule("licon.1"), "licon.1");
    const Coord ext = ch + rt_.rule("licon.5c");
    const int nterm = static_cast<int>(st.seq.size() / 2 + 1);
    const int last = st.first_line + nterm - 1;
    if (st.first_line < 0 || last > s_.columns) fail(st.line, "slice", "strip runs outside the cell's column lines");
    const Coord xl = st.first_line * col_ - ext, xr = last * col_ + ext;
    Coord prev = xl;
    const Layer dl = st.kind == 'n' ? Layer::ndiff : Layer::pdiff;
    const Layer cl = st.kind == 'n' ? Layer::nchan : Layer::pchan;
    const Layer kl = st.kind == 'n' ? Layer::licon_ndiff : Layer::licon_pdiff;
    for (int t = 0; t < nterm; ++t) {
      const int line = st.first_line + t;
      const std::string& net = st.seq[2 * t];
      const Coord next = t + 1 < nterm ? (line * col_ + col_ / 2 - lh) : xr;
      add(dl, rect(prev, y0, next, y1), net);
      // contact stack on the column line
      const Coord cs = rt_.rule("licon.1"), sp = rt_.rule("licon.2"), enc = rt_.rule("licon.5a");
      const Coord n = (w - 2 * enc + sp) / (cs + sp);
      if (n < 1) fail(st.line, "licon.5a", "no room for a contact in w " + fmt_um(rt_, w));
      const Coord span = n * cs + (n - 1) * sp;
      const Coord cy0 = y0 + (w - span) / 2;
      const Coord x = line * col_;
      for (Coord i = 0; i < n; ++i) add(kl, rect(x - ch, cy0 + i * (cs + sp), x + ch, cy0 + i * (cs + sp) + cs), net);
      const Coord lie = rt_.rule("li.5");
      Rect li = rect(x - ch, cy0 - lie, x + ch, cy0 + span + lie);
      add(Layer::li1, li, net);
      terms_.push_back(Term{st.kind, line, net, li});
      if (t + 1 < nterm) {
        const std::string& g = st.seq[2 * t + 1];
        const Coord xg = line * col_ + col_ / 2;
        add(cl, rect(xg - lh, y0, xg + lh, y1), "", Shape::Role::plain, st.model);
        const Coord pe = rt_.rule("poly.8");
        add(Layer::poly, rect(xg - lh, y0 - pe, xg + lh, y1 + pe), g, Shape::Role::gate);
        gates_.push_back({st.kind, xg, lh, y0 - pe, y1 + pe, g, st.line});
        Device d{st.model, st.seq[2 * t + 2], g, net, w, l};
        L_.devices.push_back(d);
        prev = xg + lh;
      }
    }
  }

  void gate_contact(const StickGateContact& gc) {
    const Coord ch = half(rt_.rule("licon.1"), "licon.1");
    const Coord x = gc.at_line * col_;
    const Coord y = rt_.length("slice.gate_contact_y_um");
    if (gc.at_line < 0 || gc.at_line > s_.columns) fail(gc.line, "slice", "gate contact outside the cell");
    add(Layer::licon_poly, rect(x - ch, y - ch, x + ch, y + ch), gc.net);
    const Rect pad = rect(x - ch - rt_.rule("licon.8a"), y - ch - rt_.rule("licon.8"),
                          x + ch + rt_.rule("licon.8a"), y + ch + rt_.rule("licon.8"));
    add(Layer::poly, pad, gc.net, Shape::Role::polyroute);
    // li1 pad tall enough for li.6 on a li.1-wide strip, and for li.5 around the contact
    const Coord liw = rt_.rule("li.1");
    Coord h = (rt_.area_rule("li.6") + liw - 1) / liw;
    h = std::max(h, 2 * ch + 2 * rt_.rule("li.5"));
    h += h % 2;
    const Rect li = rect(x - liw / 2, y - h / 2, x + liw / 2, y + h / 2);
    add(Layer::li1, li, gc.net);
    contacts_.push_back({gc.net, gc.at_line, pad, li});
  }

  void join_gates() {
    for (const auto& g : gates_) {
      const Contact* c = nullptr;
      for (const auto& k : contacts_)
        if (k.net == g.net) c = &k;
      if (!c) fail(g.line, "connect", "gate net " + g.net + " has no gate contact");
      const Rect& pad = c->pad;
      // run the gate line to the contact row, then a bar along the row to the pad
      if (g.kind == 'n')
        add(Layer::poly, rect(g.x - g.lh, g.y1, g.x + g.lh, bp::yh(pad)), g.net, Shape::Role::gate);
      else
        add(Layer::poly, rect(g.x - g.lh, bp::yl(pad), g.x + g.lh, g.y0), g.net, Shape::Role::gate);
      add(Layer::poly, rect(std::min(bp::xl(pad), g.x - g.lh), bp::yl(pad), std::max(bp::xh(pad), g.x + g.lh), bp::yh(pad)),
          g.net, Shape::Role::polyroute);
    }
  }

  void tap(const StickTap& t) {
    const bool p = t.kind == "ptap";
    const auto yr = rt_.range(p ? "slice.tap.ptap_um" : "slice.tap.ntap_um");
    const Coord ch = half(rt_.rule("licon.1"), "licon.1");
    const Coord cx = t.column * col_ + col_ / 2;
    if (t.column < 0 || t.column >= s_.columns) fail(t.line, "slice", "tap outside the cell");
    add(p ? Layer::ptap : Layer::ntap, rect(cx - ch, yr.first, cx + ch, yr.second), t.net);
    const Coord cs = rt_.rule("licon.1"), sp = rt_.rule("licon.2"), enc = rt_.rule("licon.7");
    const Coord h = yr.second - yr.first;
    const Coord n = (h - 2 * enc + sp) / (cs + sp);
    if (n < 1) fail(t.line, "licon.7", "no room for a tap contact");
    const Coord span = n * cs + (n - 1) * sp;
    const Coord cy0 = yr.first + (h - span) / 2;
    for (Coord i = 0; i < n; ++i)
      add(p ? Layer::licon_ptap : Layer::licon_ntap, rect(cx - ch, cy0 + i * (cs + sp), cx + ch, cy0 + i * (cs + sp) + cs), t.net);
    const Coord lie = rt_.rule("li.5");
    const Coord lih = half(rt_.length("slice.rails.li1_width_um"), "slice.rails.li1_width_um");
    // the tap reaches its rail on li1
    if (p)
      add(Layer::li1, rect(cx - ch, -lih, cx + ch, cy0 + span + lie), t.net);
    else
      add(Layer::li1, rect(cx - ch, cy0 - lie, cx + ch, L_.height + lih), t.net);
  }

  struct Anchor {
    Coord x;
    Coord y0, y1;
    bool has_x;
  };

  Anchor anchor(const StickConnect& c, const std::string& a) {
    if (a == "rail") {
      const Coord lih = half(rt_.length("slice.rails.li1_width_um"), "slice.rails.li1_width_um");
      if (c.net == "VGND") return {0, -lih, lih, false};
      if (c.net == "VPWR") return {0, L_.height - lih, L_.height + lih, false};
      fail(c.line, "connect", "net " + c.net + " has no rail");
    }
    const auto at = a.find('@');
    if (at == std::string::npos) fail(c.line, "connect", "anchor '" + a + "' is not n@L, p@L, gc@L or rail");
    const std::string kind = a.substr(0, at);
    int line = 0;
    try {
      line = std::stoi(a.substr(at + 1));
    } catch (const std::exception&) {
      fail(c.line, "connect", "anchor '" + a + "' has no column line");
    }
    if (kind == "gc") {
      for (const auto& k : contacts_)
        if (k.line == line) {
          if (k.net != c.net) fail(c.line, "connect", "anchor " + a + " is net " + k.net + ", not " + c.net);
          return {line * col_, bp::yl(k.li), bp::yh(k.li), true};
        }
      fail(c.line, "connect", "no gate contact on line " + std::to_string(line));
    }
    if (kind == "n" || kind == "p") {
      for (const auto& t : terms_)
        if (t.kind == kind[0] && t.line == line) {
          if (t.net != c.net) fail(c.line, "connect", "anchor " + a + " is net " + t.net + ", not " + c.net);
          return {line * col_, bp::yl(t.li), bp::yh(t.li), true};
        }
      fail(c.line, "connect", "no " + kind + " term on line " + std::to_string(line));
    }
    fail(c.line, "connect", "anchor '" + a + "' is not n@L, p@L, gc@L or rail");
  }

  void connect(const StickConnect& c) {
    if (c.layer != "li1")
      fail(c.line, "connect", "layer " + c.layer + ": only li1 connections are drawn here; others go to the router");
    std::vector<Anchor> as;
    for (const auto& a : c.anchors) as.push_back(anchor(c, a));
    std::set<Coord> xs;
    Coord y0 = 0, y1 = 0;
    bool first = true;
    for (const auto& a : as) {
      if (a.has_x) xs.insert(a.x);
      y0 = first ? a.y0 : std::min(y0, a.y0);
      y1 = first ? a.y1 : std::max(y1, a.y1);
      first = false;
    }
    if (xs.size() != 1)
      fail(c.line, "connect", "anchors of " + c.net + " are not on one column line: a path for the maze router");
    const Coord x = *xs.begin();
    const Coord liw = rt_.rule("li.1");
    add(Layer::li1, rect(x - liw / 2, y0, x + liw / 2, y1), c.net);
  }

  void labels() {
    for (const auto& p : L_.pins) {
      // the largest li1 rectangle of the net carries the label
      const Shape* best = nullptr;
      for (const auto& sh : L_.shapes)
        if (sh.layer == Layer::li1 && sh.net == p.name &&
            (!best || bp::area(sh.r) > bp::area(best->r)))
          best = &sh;
      if (!best) fail(p.line, "pin", "pin " + p.name + " has no li1 shape");
      L_.labels.push_back({Layer::li1, best->r, p.name});
    }
    for (const auto& sh : L_.shapes)
      if (sh.layer == Layer::met1 && sh.role == Shape::Role::rail) L_.labels.push_back({Layer::met1, sh.r, sh.net});
    if (s_.cls != "welltap") {
      for (const auto& sh : L_.shapes)
        if ((sh.layer == Layer::nwell || sh.layer == Layer::pwell)) L_.labels.push_back({sh.layer, sh.r, sh.net});
    }
  }

  struct Gate {
    char kind;
    Coord x, lh, y0, y1;
    std::string net;
    int line;
  };
  struct Contact {
    std::string net;
    int line;
    Rect pad, li;
  };

  const StickCell& s_;
  const RuleTable& rt_;
  Layout L_;
  Coord col_ = 0;
  std::vector<Term> terms_;
  std::vector<Gate> gates_;
  std::vector<Contact> contacts_;
};

}  // namespace

Layout build_layout(const StickCell& s, const RuleTable& rt) {
  Layout l = Builder(s, rt).run();
  std::vector<Violation> v = check_rules(l, rt);
  auto c = check_connectivity(l, rt);
  v.insert(v.end(), c.begin(), c.end());
  if (!v.empty()) {
    std::ostringstream m;
    m << s.path << ": " << v.size() << " rule violation(s):";
    for (const auto& x : v) m << "\n  rule " << x.rule << ": " << x.where;
    throw RuleError(m.str());
  }
  return l;
}

}  // namespace plgen
