// Design-rule checks of what the generator drew, with Boost.Polygon.
// Work is done at twice the grid so that "one grid step below a rule" is exact:
// a width w passes an opening of w - 1/2 step, a gap g fails a bloat of s - 1/2 step.
#include <sstream>

#include "plgen/layout.hpp"
#include "plgen/router.hpp"

namespace plgen {

using namespace boost::polygon::operators;

namespace {

using Poly = bp::polygon_90_with_holes_data<Coord>;

PolySet doubled(const PolySet& s) {
  PolySet d;
  for (const auto& r : rects_of(s)) d.insert(rect(2 * bp::xl(r), 2 * bp::yl(r), 2 * bp::xh(r), 2 * bp::yh(r)));
  return d;
}

std::vector<Poly> polys(const PolySet& s) {
  std::vector<Poly> out;
  s.get(out);
  return out;
}

bool empty(const PolySet& s) { return s.empty(); }

Rect box(const PolySet& s) {
  Rect r;
  bp::extents(r, s);
  return r;
}

class Checker {
 public:
  Checker(const Layout& l, const RuleTable& rt) : L_(l), rt_(rt) {}

  std::vector<Violation> run() {
    const PolySet diff = set(Layer::ndiff) + set(Layer::pdiff) + set(Layer::nchan) + set(Layer::pchan);
    const PolySet tap = set(Layer::ptap) + set(Layer::ntap);
    const PolySet difftap = diff + tap;
    const PolySet chan = set(Layer::nchan) + set(Layer::pchan);
    const PolySet poly = set(Layer::poly);
    const PolySet dlicon = set(Layer::licon_ndiff) + set(Layer::licon_pdiff);
    const PolySet tlicon = set(Layer::licon_ptap) + set(Layer::licon_ntap);
    const PolySet plicon = set(Layer::licon_poly);
    const PolySet licon = dlicon + tlicon + plicon;
    const PolySet li = set(Layer::li1), mcon = set(Layer::mcon), m1 = set(Layer::met1);
    const PolySet nwell = set(Layer::nwell);

    width(difftap, rt_.rule("difftap.1"), "difftap.1", "diff/tap");
    spacing(difftap, rt_.rule("difftap.3"), "difftap.3", "diff/tap");
    width(nwell, rt_.rule("nwell.1"), "nwell.1", "nwell");
    spacing(nwell, rt_.rule("nwell.2a"), "nwell.2a", "nwell");
    exact_size(licon, rt_.rule("licon.1"), "licon.1", "licon");
    spacing(licon, rt_.rule("licon.2"), "licon.2", "licon");
    routing_layers();

    enclosure(dlicon, diff, rt_.rule("licon.5a"), rt_.rule("licon.5c"), "licon.5a", "licon.5c", "diff");
    enclosure(tlicon, tap, 0, rt_.rule("licon.7"), "licon.7", "licon.7", "tap");
    enclosure(licon, li, 0, rt_.rule("li.5"), "li.5", "li.5", "li1");

    between(dlicon, chan, rt_.rule("licon.11"), "licon.11", "diff licon", "gate");
    between(plicon, difftap, rt_.rule("licon.14"), "licon.14", "poly licon", "diff/tap");
    between(role(Layer::poly, Shape::Role::polyroute), difftap, rt_.rule("poly.4"), "poly.4", "poly", "diff/tap");
    between(set(Layer::ndiff) + set(Layer::nchan), nwell, rt_.rule("difftap.9"), "difftap.9", "n+ diff", "nwell");
    between(set(Layer::ptap), nwell, rt_.rule("difftap.11"), "difftap.11", "p+ tap", "nwell");
    inside(set(Layer::pdiff) + set(Layer::pchan), nwell, rt_.rule("difftap.8"), "difftap.8", "p+ diff", "nwell");
    inside(set(Layer::ntap), nwell, rt_.rule("difftap.10"), "difftap.10", "n+ tap", "nwell");
    gate_extensions(diff, poly);
    poly_beside_diff(difftap, chan);

    if (L_.has_nsdm) implant(L_.nsdm_hint, set(Layer::ndiff) + set(Layer::nchan) + set(Layer::ntap), "nsd.5a", "nsd.1", "nsdm");
    if (L_.has_psdm) implant(L_.psdm_hint, set(Layer::pdiff) + set(Layer::pchan) + set(Layer::ptap), "psd.5a", "psd.1", "psdm");
    if (L_.has_hvtp) hvtp();
    template_bands();
    area(tap, rt_.area_rule("nsd.10b"), "nsd.10b", "tap");

    // Half of each spacing rule to the left and right edges, so that any two cells abut.
    edge(difftap, rt_.rule("difftap.3"), "difftap.3", "diff/tap");
    edge(poly, rt_.rule("poly.2"), "poly.2", "poly");
    edge(licon, rt_.rule("licon.2"), "licon.2", "licon");
    edge(plicon, rt_.rule("npc.2") + 2 * rt_.length("drawing.npc_grow_um"), "npc.2", "npc around poly licon");
    edge(mcon, rt_.rule("ct.2"), "ct.2", "mcon");
    edge(nonrail(Layer::li1), rt_.rule("li.3"), "li.3", "li1");
    edge(nonrail(Layer::met1), rt_.rule("m1.2"), "m1.2", "met1");
    edge(set(Layer::via1), rt_.rule("via.2"), "via.2", "via");
    edge(nonrail(Layer::met2), rt_.rule("m2.2"), "m2.2", "met2");
    // ... and to the top and bottom edges, where rows mirror and share a rail.
    vedge(difftap, rt_.rule("difftap.3"), "difftap.3", "diff/tap");
    vedge(poly, rt_.rule("poly.2"), "poly.2", "poly");
    return v_;
  }

  // The layers a router draws on: poly, li1, mcon, met1, via, met2 (their widths,
  // spacings, areas and the enclosures of their cuts).
  void routing_layers() {
    const PolySet poly = set(Layer::poly), plicon = set(Layer::licon_poly);
    const PolySet li = set(Layer::li1), mcon = set(Layer::mcon), m1 = set(Layer::met1);
    const PolySet via = set(Layer::via1), m2 = set(Layer::met2);
    width(poly, rt_.rule("poly.1a"), "poly.1a", "poly");
    spacing(poly, rt_.rule("poly.2"), "poly.2", "poly");
    enclosure(plicon, poly, rt_.rule("licon.8"), rt_.rule("licon.8a"), "licon.8", "licon.8a", "poly");
    width(li, rt_.rule("li.1"), "li.1", "li1");
    spacing(li, rt_.rule("li.3"), "li.3", "li1");
    area(li, rt_.area_rule("li.6"), "li.6", "li1");
    exact_size(mcon, rt_.rule("ct.1"), "ct.1", "mcon");
    spacing(mcon, rt_.rule("ct.2"), "ct.2", "mcon");
    enclosure(mcon, li, rt_.rule("ct.4"), rt_.rule("ct.4"), "ct.4", "ct.4", "li1");
    enclosure(mcon, m1, rt_.rule("m1.4"), rt_.rule("m1.5"), "m1.4", "m1.5", "met1");
    width(m1, rt_.rule("m1.1"), "m1.1", "met1");
    spacing(m1, rt_.rule("m1.2"), "m1.2", "met1");
    area(m1, rt_.area_rule("m1.6"), "m1.6", "met1");
    exact_size(via, rt_.rule("via.1a"), "via.1a", "via");
    spacing(via, rt_.rule("via.2"), "via.2", "via");
    enclosure(via, m1, rt_.rule("via.4a"), rt_.rule("via.5a"), "via.4a", "via.5a", "met1");
    enclosure(via, m2, rt_.rule("m2.4"), rt_.rule("m2.5"), "m2.4", "m2.5", "met2");
    width(m2, rt_.rule("m2.1"), "m2.1", "met2");
    spacing(m2, rt_.rule("m2.2"), "m2.2", "met2");
    area(m2, rt_.area_rule("m2.6"), "m2.6", "met2");
  }

 private:
  PolySet set(Layer l) const { return set_of(L_.shapes, l); }
  PolySet role(Layer l, Shape::Role r) const {
    PolySet s;
    for (const auto& sh : L_.shapes)
      if (sh.layer == l && sh.role == r) s.insert(sh.r);
    return s;
  }
  PolySet nonrail(Layer l) const {
    PolySet s;
    for (const auto& sh : L_.shapes)
      if (sh.layer == l && sh.role != Shape::Role::rail) s.insert(sh.r);
    // shapes merged with a rail abut through the rail; only free ones face a neighbour
    PolySet rails;
    for (const auto& sh : L_.shapes)
      if (sh.layer == l && sh.role == Shape::Role::rail) rails.insert(sh.r);
    PolySet out;
    for (const auto& p : polys(s)) {
      PolySet one;
      one.insert(p);
      PolySet touch = one;
      touch.bloat(1, 1, 1, 1);
      touch &= rails;
      if (empty(touch)) out += one;
    }
    return out;
  }

  std::string at(const Rect& r2) const {  // r2 in doubled units
    std::ostringstream o;
    o << "(" << fmtd(bp::xl(r2)) << "," << fmtd(bp::yl(r2)) << ")-(" << fmtd(bp::xh(r2)) << "," << fmtd(bp::yh(r2)) << ")";
    return o.str();
  }
  std::string fmtd(Coord c2) const {
    char b[32];
    std::snprintf(b, sizeof b, "%.4g", rt_.to_um(c2) / 2);
    return b;
  }
  void add(const std::string& rule, const std::string& what, const Rect& r2) {
    v_.push_back({rule, what + " at " + at(r2) + " um"});
  }

  void width(const PolySet& s, Coord w, const std::string& rule, const std::string& what) {
    PolySet d = doubled(s);
    PolySet open = d;
    open.shrink(w - 1, w - 1, w - 1, w - 1);
    open.bloat(w - 1, w - 1, w - 1, w - 1);
    PolySet bad = d - open;
    if (!empty(bad)) add(rule, what + " narrower than " + rt_fmt(w), box(bad));
  }

  void spacing(const PolySet& s, Coord sp, const std::string& rule, const std::string& what) {
    auto ps = polys(doubled(s));
    // A notch of one shape narrower than the rule is a spacing violation too (Magic and
    // the KLayout deck flag it): what closing the shape by the rule fills.
    for (const auto& p : ps) {
      PolySet one;
      one.insert(p);
      PolySet closed = one;
      closed.bloat(sp - 1, sp - 1, sp - 1, sp - 1);
      closed.shrink(sp - 1, sp - 1, sp - 1, sp - 1);
      PolySet notch = closed - one;
      if (!empty(notch)) add(rule, what + " notch narrower than " + rt_fmt(sp), box(notch));
    }
    for (size_t i = 0; i < ps.size(); ++i) {
      PolySet grown;
      grown.insert(ps[i]);
      grown.bloat(2 * sp - 1, 2 * sp - 1, 2 * sp - 1, 2 * sp - 1);
      for (size_t j = i + 1; j < ps.size(); ++j) {
        PolySet other;
        other.insert(ps[j]);
        PolySet hit = grown & other;
        if (!empty(hit)) add(rule, what + " spacing below " + rt_fmt(sp), box(hit));
      }
    }
  }

  void between(const PolySet& a, const PolySet& b, Coord sp, const std::string& rule, const std::string& wa,
               const std::string& wb) {
    for (const auto& p : polys(doubled(a))) {
      PolySet grown;
      grown.insert(p);
      grown.bloat(2 * sp - 1, 2 * sp - 1, 2 * sp - 1, 2 * sp - 1);
      PolySet hit = grown & doubled(b);
      if (!empty(hit)) add(rule, wa + " to " + wb + " below " + rt_fmt(sp), box(hit));
    }
  }

  void inside(const PolySet& inner, const PolySet& outer, Coord e, const std::string& rule, const std::string& wi,
              const std::string& wo) {
    for (const auto& p : polys(inner)) {
      PolySet g;
      g.insert(p);
      g.bloat(e, e, e, e);
      PolySet out = g - outer;
      if (!empty(out)) add(rule, wo + " enclosure of " + wi + " below " + rt_fmt(e), box(doubled(out)));
    }
  }

  void exact_size(const PolySet& s, Coord size, const std::string& rule, const std::string& what) {
    for (const auto& r : rects_of(s))
      if (bp::delta(r, bp::HORIZONTAL) != size || bp::delta(r, bp::VERTICAL) != size)
        add(rule, what + " not " + rt_fmt(size) + " square", rect(2 * bp::xl(r), 2 * bp::yl(r), 2 * bp::xh(r), 2 * bp::yh(r)));
  }

  void area(const PolySet& s, Coord a, const std::string& rule, const std::string& what) {
    for (const auto& p : polys(s))
      if (bp::area(p) < a) {
        PolySet one;
        one.insert(p);
        add(rule, what + " area below the rule", box(doubled(one)));
      }
  }

  // all sides >= e_all, and one pair of opposite sides >= e_pair
  void enclosure(const PolySet& inner, const PolySet& outer, Coord e_all, Coord e_pair, const std::string& r_all,
                 const std::string& r_pair, const std::string& wo) {
    for (const auto& r : rects_of(inner)) {
      auto fits = [&](Coord ex, Coord ey) {
        PolySet g;
        g.insert(rect(bp::xl(r) - ex, bp::yl(r) - ey, bp::xh(r) + ex, bp::yh(r) + ey));
        return empty(g - outer);
      };
      const Rect r2 = rect(2 * bp::xl(r), 2 * bp::yl(r), 2 * bp::xh(r), 2 * bp::yh(r));
      if (!fits(e_all, e_all))
        add(r_all, wo + " enclosure below " + rt_fmt(e_all), r2);
      else if (!fits(e_pair, e_all) && !fits(e_all, e_pair))
        add(r_pair, wo + " enclosure on one pair of sides below " + rt_fmt(e_pair), r2);
    }
  }

  void gate_extensions(const PolySet& diff, const PolySet& poly) {
    const Coord de = rt_.rule("poly.7"), pe = rt_.rule("poly.8");
    for (const auto& sh : L_.shapes) {
      if (sh.layer != Layer::nchan && sh.layer != Layer::pchan) continue;
      const Rect& c = sh.r;
      const Rect c2 = rect(2 * bp::xl(c), 2 * bp::yl(c), 2 * bp::xh(c), 2 * bp::yh(c));
      PolySet sd;
      sd.insert(rect(bp::xl(c) - de, bp::yl(c), bp::xh(c) + de, bp::yh(c)));
      if (!empty(sd - diff)) add("poly.7", "diff extension beyond the gate below " + rt_fmt(de), c2);
      PolySet ec;
      ec.insert(rect(bp::xl(c), bp::yl(c) - pe, bp::xh(c), bp::yh(c) + pe));
      if (!empty(ec - poly)) add("poly.8", "poly endcap beyond diff below " + rt_fmt(pe), c2);
    }
  }

  // Poly off the gates (a gate's endcap and its run to the contact) beside diffusion off
  // the gates: poly.4 measured along x and along y (facing edges), so that a gate's own
  // source and drain, which meet its endcap only at a corner, pass, and a taller
  // neighbouring diffusion (a tapered stack's step) beside the endcap does not.
  void poly_beside_diff(const PolySet& difftap, const PolySet& chan) {
    const Coord sp = rt_.rule("poly.4");
    const PolySet p = doubled(set(Layer::poly) - chan), d = doubled(difftap - chan);
    for (const auto& pg : polys(p))
      for (int dir = 0; dir < 2; ++dir) {
        PolySet g;
        g.insert(pg);
        if (dir == 0)
          g.bloat(2 * sp - 1, 2 * sp - 1, 0, 0);
        else
          g.bloat(0, 0, 2 * sp - 1, 2 * sp - 1);
        PolySet hit = g & d;
        if (!empty(hit)) {
          add("poly.4", std::string("poly facing diff ") + (dir == 0 ? "across x" : "across y") + " below " + rt_fmt(sp),
              box(hit));
          break;
        }
      }
  }

  void implant(const Rect& hint, const PolySet& diff, const std::string& r_enc, const std::string& r_w,
               const std::string& what) {
    if (bp::delta(hint, bp::HORIZONTAL) < rt_.rule(r_w) || bp::delta(hint, bp::VERTICAL) < rt_.rule(r_w))
      add(r_w, what + " narrower than " + rt_fmt(rt_.rule(r_w)), rect(2 * bp::xl(hint), 2 * bp::yl(hint), 2 * bp::xh(hint), 2 * bp::yh(hint)));
    // The band runs on into the neighbours left and right; only its top and bottom bound the diff.
    const Coord e = rt_.rule(r_enc);
    const Coord far = 4 * L_.height;
    PolySet band;
    band.insert(rect(-far, bp::yl(hint), L_.width + far, bp::yh(hint)));
    PolySet hinted = diff & band;
    for (const auto& p : polys(hinted)) {
      PolySet g;
      g.insert(p);
      g.bloat(0, 0, e, e);
      if (!empty(g - band)) add(r_enc, what + " enclosure of diff below " + rt_fmt(e), box(doubled(g)));
    }
  }

  void hvtp() {
    const Rect& h = L_.hvtp_hint;
    if (bp::delta(h, bp::VERTICAL) < rt_.rule("hvtp.1"))
      add("hvtp.1", "hvtp narrower than " + rt_fmt(rt_.rule("hvtp.1")), rect(2 * bp::xl(h), 2 * bp::yl(h), 2 * bp::xh(h), 2 * bp::yh(h)));
    const Coord e = rt_.rule("hvtp.3");
    for (const auto& sh : L_.shapes)
      if (sh.layer == Layer::pchan && (bp::yl(sh.r) - e < bp::yl(h) || bp::yh(sh.r) + e > bp::yh(h)))
        add("hvtp.3", "hvtp enclosure of pfet below " + rt_fmt(e), rect(2 * bp::xl(sh.r), 2 * bp::yl(sh.r), 2 * bp::xh(sh.r), 2 * bp::yh(sh.r)));
  }

  // Bands of a logic cell and of a tap side by side: same-layer edges stand apart by
  // the spacing rule (a corner-to-corner touch is a width and a spacing error), and
  // mirrored rows' overhangs meet edge to edge.
  void template_bands() {
    const Coord nt = rt_.length("slice.nsdm_top_um"), pb = rt_.length("slice.psdm_bottom_um");
    const Coord tp = rt_.length("slice.tap.psdm_top_um"), tn = rt_.length("slice.tap.nsdm_bottom_um");
    const Coord io = rt_.length("slice.implant_overhang_um"), in = rt_.length("slice.tap.implant_inset_um");
    const Rect o = rect(0, 0, 0, 0);
    if (tn - nt < rt_.rule("nsd.2")) add("nsd.2", "tap nsdm bottom to logic nsdm top", o);
    if (pb - tp < rt_.rule("psd.2")) add("psd.2", "logic psdm bottom to tap psdm top", o);
    if (2 * io < rt_.rule("nsd.2") || 2 * in < rt_.rule("nsd.2"))
      add("nsd.2", "implant overhang and tap inset must give nsd.2 across a shared rail", o);
    if (2 * io < rt_.rule("hvtp.2")) add("hvtp.2", "hvtp bands of mirrored rows", o);
  }

  void edge(const PolySet& s, Coord sp, const std::string& rule, const std::string& what) {
    const Coord m = (sp + 1) / 2;
    for (const auto& r : rects_of(s))
      if (bp::xl(r) < m || bp::xh(r) > L_.width - m)
        add(rule, what + " closer than " + rt_fmt(m) + " to a side edge (abutment)",
            rect(2 * bp::xl(r), 2 * bp::yl(r), 2 * bp::xh(r), 2 * bp::yh(r)));
  }
  void vedge(const PolySet& s, Coord sp, const std::string& rule, const std::string& what) {
    const Coord m = (sp + 1) / 2;
    for (const auto& r : rects_of(s))
      if (bp::yl(r) < m || bp::yh(r) > L_.height - m)
        add(rule, what + " closer than " + rt_fmt(m) + " to the top or bottom edge (flipped rows)",
            rect(2 * bp::xl(r), 2 * bp::yl(r), 2 * bp::xh(r), 2 * bp::yh(r)));
  }

  std::string rt_fmt(Coord u) const { return fmt_um(rt_, u) + " um"; }

 public:
  const std::vector<Violation>& violations() const { return v_; }

 private:

  const Layout& L_;
  const RuleTable& rt_;
  std::vector<Violation> v_;
};

}  // namespace

std::vector<Violation> check_rules(const Layout& l, const RuleTable& rt) { return Checker(l, rt).run(); }

std::vector<Violation> check_route_layers(const std::vector<Shape>& shapes, const RuleTable& rt) {
  Layout l;
  l.shapes = shapes;
  Checker c(l, rt);
  c.routing_layers();
  return c.violations();
}

}  // namespace plgen
