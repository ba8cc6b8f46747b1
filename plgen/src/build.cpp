// Draws a cell on the slice template from its stick source.
#include <algorithm>
#include <map>
#include <set>
#include <sstream>

#include "plgen/layout.hpp"
#include "plgen/router.hpp"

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
    case Layer::via1: return "via";
    case Layer::met2: return "met2";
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
    route_connects();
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
    const Coord l = rt_.to_units(st.l_um, "l");
    const Coord lh = half(l, "l");
    const std::string region_key = st.kind == 'n' ? "slice.nmos_region_um" : "slice.pmos_region_um";
    const auto region = rt_.range(region_key);
    const int f = static_cast<int>(std::llround(strip_number(s_, st.fingers, st.line)));

    // The sequence as drawn: f copies, each mirrored against the last and sharing its
    // end term; a copy's uncontacted inner nets are its own (net_f2, net_f3, ...).
    const std::vector<std::string>& base = st.seq;
    std::vector<std::string> seq = base;
    for (int c = 1; c < f; ++c) {
      std::vector<std::string> copy = c % 2 ? std::vector<std::string>(base.rbegin(), base.rend()) : base;
      for (size_t i = 0; i < copy.size(); i += 2)
        if (uncontacted(copy[i])) copy[i] += "_f" + std::to_string(c + 1);
      seq.insert(seq.end(), copy.begin() + 1, copy.end());
    }
    const int nbase = static_cast<int>(base.size() / 2);
    const int ngate = static_cast<int>(seq.size() / 2);
    const int nterm = ngate + 1;

    // Width of each gate of the base sequence: w, or w * taper^i with i counted in gates
    // from the nearest term of the taper's net; then split into the fingers.
    std::vector<Coord> wbase(nbase);
    for (int k = 0; k < nbase; ++k) {
      double um = st.w_um;
      if (!st.taper.empty()) {
        int i = nbase;
        for (int t = 0; t <= nbase; ++t)
          if (term_net(base[2 * t]) == st.taper_from) i = std::min(i, t > k ? t - k - 1 : k - t);
        um *= std::pow(strip_number(s_, st.taper, st.line), i);
      }
      wbase[k] = static_cast<Coord>(std::llround(um / f / rt_.grid_um()));
      const std::string what = "w " + fmt_um(rt_, wbase[k]) + " of gate " + base[2 * k + 1] +
                               (f > 1 ? " (one of " + std::to_string(f) + " fingers)" : "");
      if (wbase[k] < rt_.rule("difftap.2")) fail(st.line, "difftap.2", what + " < " + fmt_um(rt_, rt_.rule("difftap.2")));
      if (wbase[k] > region.second - region.first)
        fail(st.line, region_key, what + " does not fit the device region (" +
                                      fmt_um(rt_, region.second - region.first) + " um): more fingers");
    }
    std::vector<Coord> wg(ngate);
    for (int g = 0; g < ngate; ++g) {
      const int c = g / nbase, k = g % nbase;
      wg[g] = wbase[c % 2 ? nbase - 1 - k : k];
    }
    // n devices sit on the rail side of their region, p devices on theirs: the gap
    // between them keeps the gate-contact row.
    auto ys = [&](Coord h) {
      return st.kind == 'n' ? std::make_pair(region.first, region.first + h)
                            : std::make_pair(region.second - h, region.second);
    };
    const Coord ch = half(rt_.rule("licon.1"), "licon.1");
    const Coord ext = ch + rt_.rule("licon.5c");
    const int last = st.first_line + (nterm - 1) * st.pitch;
    if (st.first_line < 0 || last > s_.columns) fail(st.line, "slice", "strip runs outside the cell's column lines");
    auto line_of = [&](int t) { return st.first_line + t * st.pitch; };
    // a gate stands halfway between its terms: on a column centre (odd pitch) or line
    auto gate_x = [&](int g) { return (col_ * (2 * line_of(g) + st.pitch)) / 2; };
    const Layer dl = st.kind == 'n' ? Layer::ndiff : Layer::pdiff;
    const Layer cl = st.kind == 'n' ? Layer::nchan : Layer::pchan;
    const Layer kl = st.kind == 'n' ? Layer::licon_ndiff : Layer::licon_pdiff;
    const Coord step = rt_.rule("poly.7") + rt_.rule("poly.4");
    for (int t = 0; t < nterm; ++t) {
      const std::string net = term_net(seq[2 * t]);
      const Coord x = line_of(t) * col_;
      const Coord xl = t == 0 ? x - ext : gate_x(t - 1) + lh;
      const Coord xr = t + 1 == nterm ? x + ext : gate_x(t) - lh;
      const Coord hl = t > 0 ? wg[t - 1] : wg[t];
      const Coord hr = t + 1 < nterm ? wg[t] : wg[t - 1];
      // A term between gates of two widths steps down poly.7 beyond the wider gate and
      // stands poly.4 clear of the narrower gate's poly.
      if (hl != hr && xr - xl < step)
        fail(st.line, "poly.7", "the step from w " + fmt_um(rt_, std::max(hl, hr)) + " to " +
                                    fmt_um(rt_, std::min(hl, hr)) + " at column line " + std::to_string(line_of(t)) +
                                    " needs " + fmt_um(rt_, step) + " um of diffusion (poly.7 + poly.4) between the gates, " +
                                    "the term has " + fmt_um(rt_, xr - xl) + ": a larger pitch");
      const auto narrow = ys(std::min(hl, hr));
      add(dl, rect(xl, narrow.first, xr, narrow.second), net);
      if (hl > hr) {
        const auto wide = ys(hl);
        add(dl, rect(xl, wide.first, xl + rt_.rule("poly.7"), wide.second), net);
      } else if (hr > hl) {
        const auto wide = ys(hr);
        add(dl, rect(xr - rt_.rule("poly.7"), wide.first, xr, wide.second), net);
      }
      if (!uncontacted(seq[2 * t])) {
        // contact stack on the column line, inside the narrower height
        const Coord w = narrow.second - narrow.first;
        const Coord cs = rt_.rule("licon.1"), sp = rt_.rule("licon.2"), enc = rt_.rule("licon.5a");
        const Coord n = (w - 2 * enc + sp) / (cs + sp);
        if (n < 1) fail(st.line, "licon.5a", "no room for a contact in w " + fmt_um(rt_, w));
        const Coord span = n * cs + (n - 1) * sp;
        const Coord cy0 = narrow.first + (w - span) / 2;
        for (Coord i = 0; i < n; ++i)
          add(kl, rect(x - ch, cy0 + i * (cs + sp), x + ch, cy0 + i * (cs + sp) + cs), net);
        const Coord lie = rt_.rule("li.5");
        Rect li = rect(x - ch, cy0 - lie, x + ch, cy0 + span + lie);
        add(Layer::li1, li, net);
        terms_.push_back(Term{st.kind, line_of(t), net, li});
      }
      if (t + 1 < nterm) {
        const std::string& g = seq[2 * t + 1];
        const Coord xg = gate_x(t);
        const auto gy = ys(wg[t]);
        add(cl, rect(xg - lh, gy.first, xg + lh, gy.second), "", Shape::Role::plain, st.model);
        const Coord pe = rt_.rule("poly.8");
        add(Layer::poly, rect(xg - lh, gy.first - pe, xg + lh, gy.second + pe), g, Shape::Role::gate);
        gates_.push_back({st.kind, xg, lh, gy.first - pe, gy.second + pe, g, st.line});
        L_.devices.push_back(Device{st.model, term_net(seq[2 * t + 2]), g, net, wg[t], l});
      }
    }
  }

  void gate_contact(const StickGateContact& gc) {
    const Coord ch = half(rt_.rule("licon.1"), "licon.1");
    const Coord x = gc.at_line * col_;
    if (gc.at_line < 0 || gc.at_line > s_.columns) fail(gc.line, "slice", "gate contact outside the cell");
    Coord y = rt_.length("slice.gate_contact_y_um");
    if (gc.side != 'c') {
      // just above the end of the n gate on this column line: the contact stands
      // licon.14 from the gate's diffusion
      const Gate* g = nullptr;
      for (const auto& k : gates_)
        if (k.kind == gc.side && k.x == x) g = &k;
      if (!g) fail(gc.line, "connect", std::string("no ") + gc.side + " gate on column line " + std::to_string(gc.at_line));
      if (g->net != gc.net)
        fail(gc.line, "connect", "the " + std::string(1, gc.side) + " gate on column line " + std::to_string(gc.at_line) +
                                     " is net " + g->net + ", not " + gc.net);
      const Coord pe = rt_.rule("poly.8"), sp = rt_.rule("licon.14");
      y = g->y1 - pe + sp + ch;
    }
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
    contacts_.push_back({gc.net, gc.at_line, pad, li, gc.side});
  }

  void join_gates() {
    for (const auto& g : gates_) {
      // a contact of the gate's own side on its column line takes it alone
      const Contact* own = nullptr;
      for (const auto& k : contacts_)
        if (k.side == g.kind && k.line * col_ == g.x) own = &k;
      if (own) {
        if (own->net != g.net) fail(g.line, "connect", "gate " + g.net + " meets the side contact of net " + own->net);
        if (g.kind == 'n')
          add(Layer::poly, rect(g.x - g.lh, g.y0, g.x + g.lh, bp::yh(own->pad)), g.net, Shape::Role::gate);
        else
          add(Layer::poly, rect(g.x - g.lh, bp::yl(own->pad), g.x + g.lh, g.y1), g.net, Shape::Role::gate);
        continue;
      }
      const Contact* c = nullptr;  // the net's row contact nearest the gate, the first of a tie
      auto dx = [&](const Contact& k) { return std::llabs((bp::xl(k.pad) + bp::xh(k.pad)) / 2 - g.x); };
      for (const auto& k : contacts_)
        if (k.side == 'c' && k.net == g.net && (!c || dx(k) < dx(*c))) c = &k;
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

  // The shapes a connection's anchor names, for the router.
  RouteTerminal anchor(const StickConnect& c, const std::string& a) {
    if (a == "rail") {
      if (c.net != "VGND" && c.net != "VPWR") fail(c.line, "connect", "net " + c.net + " has no rail");
      RouteTerminal t{a, {}};
      for (const auto& sh : L_.shapes)
        if (sh.role == Shape::Role::rail && sh.net == c.net && (sh.layer == Layer::li1 || sh.layer == Layer::met1))
          t.shapes.push_back({sh.layer, sh.r});
      return t;
    }
    const auto at = a.find('@');
    if (at == std::string::npos) fail(c.line, "connect", "anchor '" + a + "' is not n@L, p@L, gc@L, gcn@L or rail");
    const std::string kind = a.substr(0, at);
    int line = 0;
    try {
      size_t used = 0;
      line = std::stoi(a.substr(at + 1), &used);
      if (used != a.size() - at - 1) throw std::invalid_argument(a);
    } catch (const std::exception&) {
      fail(c.line, "connect", "anchor '" + a + "' has no column line");
    }
    if (kind == "gc" || kind == "gcn") {
      const char side = kind == "gc" ? 'c' : kind[2];
      for (const auto& k : contacts_)
        if (k.line == line && k.side == side) {
          if (k.net != c.net) fail(c.line, "connect", "anchor " + a + " is net " + k.net + ", not " + c.net);
          return RouteTerminal{a, {{Layer::li1, k.li}}};
        }
      fail(c.line, "connect", "no " + std::string(side == 'c' ? "row" : "n-side") +
                                  " gate contact on line " + std::to_string(line));
    }
    if (kind == "n" || kind == "p") {
      for (const auto& t : terms_)
        if (t.kind == kind[0] && t.line == line) {
          if (t.net != c.net) fail(c.line, "connect", "anchor " + a + " is net " + t.net + ", not " + c.net);
          return RouteTerminal{a, {{Layer::li1, t.li}}};
        }
      fail(c.line, "connect", "no " + kind + " term with a contact on line " + std::to_string(line));
    }
    fail(c.line, "connect", "anchor '" + a + "' is not n@L, p@L, gc@L, gcn@L or rail");
  }

  // Every connection goes through the maze router, straight ones included. Shapes stay
  // half a spacing inside the left and right edges (cells abut there) and within the
  // rails' outer edges.
  void route_connects() {
    if (s_.connects.empty()) return;
    const Router router(rt_);
    RouteProblem p;
    Coord margin = 0;
    for (auto l : {RouteLayer::poly, RouteLayer::li1, RouteLayer::met1})
      margin = std::max(margin, (router.spacing(l) + 1) / 2);
    const Coord m1h = half(rt_.length("slice.rails.met1_width_um"), "slice.rails.met1_width_um");
    p.area = rect(margin, -m1h, L_.width - margin, L_.height + m1h);
    p.obstacles = L_.shapes;
    // Keep met1 free above each pin's gate-contact pad: the block's router drops its
    // mcon there (an mcon and its met1 enclosure, m1.5 along x), and a met1 wire of
    // another net over the pad leaves the pin no access point.
    for (const auto& k : contacts_) {
      if (std::none_of(s_.pins.begin(), s_.pins.end(), [&](const StickPin& pin) { return pin.name == k.net; }))
        continue;
      const Coord cx = (bp::xl(k.li) + bp::xh(k.li)) / 2;
      const Coord hw = rt_.rule("ct.1") / 2 + rt_.rule("m1.5");
      p.obstacles.push_back(Shape{Layer::met1, rect(cx - hw, bp::yl(k.li), cx + hw, bp::yh(k.li)), k.net, "",
                                  Shape::Role::reserved});
    }
    for (const auto& c : s_.connects) {
      RouteNet n;
      n.net = c.net;
      n.origin = s_.path + ":" + std::to_string(c.line);
      const std::vector<std::string> names = c.layers.empty() ? rt_.list("routing.data_layers") : c.layers;
      for (const auto& name : names) {
        RouteLayer l;
        if (!parse_route_layer(name, l)) fail(c.line, "connect", "layer " + name + " is not a routing layer");
        n.layers.push_back(l);
      }
      for (const auto& a : c.anchors) n.terminals.push_back(anchor(c, a));
      for (const auto& [layer, r] : n.terminals.front().shapes)
        if (layer == Layer::li1 && !first_anchor_.count(c.net)) first_anchor_[c.net] = r;
      p.nets.push_back(n);
    }
    RouteResult r;
    try {
      r = router.route(p);
    } catch (const RouteError& e) {
      throw RuleError(e.what());
    }
    if (!r.violations.empty()) {
      std::ostringstream m;
      m << s_.path << ": the router drew " << r.violations.size() << " rule violation(s):";
      for (const auto& x : r.violations) m << "\n  rule " << x.rule << ": " << x.where;
      throw RuleError(m.str());
    }
    L_.shapes.insert(L_.shapes.end(), r.shapes.begin(), r.shapes.end());
  }

  void labels() {
    for (const auto& p : L_.pins) {
      // The label stands where the source's first connection of the pin starts (its
      // first anchor's li1: where the extracted netlist's port is, and so where a load
      // hangs when the cell is characterised); a pin without one labels its largest li1.
      auto first = first_anchor_.find(p.name);
      if (first != first_anchor_.end()) {
        // at the middle of that li1, a li.1 square: the devices' current meets there
        const Rect& r = first->second;
        const Coord cx = (bp::xl(r) + bp::xh(r)) / 2, cy = (bp::yl(r) + bp::yh(r)) / 2, h = rt_.rule("li.1") / 2;
        L_.labels.push_back({Layer::li1, rect(cx - h, cy - h, cx + h, cy + h), p.name});
        continue;
      }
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
    char side;  // c (the row) | n | p
  };

  const StickCell& s_;
  const RuleTable& rt_;
  Layout L_;
  Coord col_ = 0;
  std::vector<Term> terms_;
  std::vector<Gate> gates_;
  std::vector<Contact> contacts_;
  std::map<std::string, Rect> first_anchor_;  // net -> li1 of the first anchor of its first connection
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
