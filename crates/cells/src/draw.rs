use crate::devices::Devices;
use crate::place::{Placement, Slot};
use crate::route::Routing;
use crate::{Frame, Generated};
use geom::{Cell, Point, Rect};

/// Turns a placed and routed cell into shapes on the kit's layers.
pub fn draw(t: &tech::Tech, f: &Frame, devs: &Devices, pl: &Placement, r: &Routing) -> Generated {
    let l = &t.layers;
    let row = &t.row;
    let (m2pin, m2txt) = (l.get("Metal2.pin"), l.get("Metal2.text"));
    let (activ, poly, cont, m1, m1pin, m1txt, via1, m2) = (
        l.get("Activ.drawing"),
        l.get("GatPoly.drawing"),
        l.get("Cont.drawing"),
        l.get("Metal1.drawing"),
        l.get("Metal1.pin"),
        l.get("Metal1.text"),
        l.get("Via1.drawing"),
        l.get("Metal2.drawing"),
    );
    let ncols = pl.columns();
    let w = f.pitch * ncols as i64;
    let h = f.height;
    let mut c = Cell::new(&devs.name);

    // Row furniture: outline, wells and implants, taps and rails, all as the template measured them.
    c.rect(&l.get("prBoundary.boundary"), Rect::new(0, 0, w, h));
    c.rect(&l.get("NWell.drawing"), Rect::new(-row.nwell_x_overhang, row.nwell_y.0, w + row.nwell_x_overhang, row.nwell_y.1));
    let psd = l.get("pSD.drawing");
    c.rect(&psd, Rect::new(-row.psd_x_overhang, row.psd_pmos_y.0, w + row.psd_x_overhang, row.psd_pmos_y.1));
    c.rect(&psd, Rect::new(-row.psd_x_overhang, row.psd_tap_y.0, w + row.psd_x_overhang, row.psd_tap_y.1));
    for (act_y, cont_y0) in [(row.vss_tap_activ_y, row.vss_tap_cont_y0), (row.vdd_tap_activ_y, row.vdd_tap_cont_y0)] {
        c.rect(&activ, Rect::new(0, act_y.0, w, act_y.1));
        let mut x = row.tap_cont_x_offset;
        while x <= w - row.tap_cont_x_offset {
            let s = row.tap_cont_size;
            c.rect(&cont, Rect::new(x - s / 2, cont_y0, x + s / 2, cont_y0 + s));
            x += row.tap_cont_pitch;
        }
    }
    for (name, (y0, y1)) in [(&devs.vss, row.vss_rail), (&devs.vdd, row.vdd_rail)] {
        let rail = Rect::new(0, y0, w, y1);
        c.rect(&m1, rail);
        c.rect(&m1pin, rail);
        c.label(&m1txt, name, Point::new(w / 2, (y0 + y1) / 2));
    }

    // Devices: Activ per gate reaching to the neighbouring contact or half way to a chained gate.
    for pmos in [false, true] {
        for k in 0..ncols {
            let Slot::Gate(i) = pl.slot(pmos, k) else { continue };
            let d = &devs.list[*i];
            let x = f.x(k);
            let xl = match pl.slot(pmos, k - 1) {
                Slot::Contact(_) => f.x(k - 1) - f.act_half(),
                _ => x - f.pitch / 2,
            };
            let xr = match pl.slot(pmos, k + 1) {
                Slot::Contact(_) => f.x(k + 1) + f.act_half(),
                _ => x + f.pitch / 2,
            };
            let (y0, y1) = if pmos { (f.p_act_y1 - d.w, f.p_act_y1) } else { (f.n_act_y0, f.n_act_y0 + d.w) };
            c.rect(&activ, Rect::new(xl, y0, xr, y1));
        }
    }
    let hp = f.poly_w / 2;
    let pad = f.pad();
    for (k, g) in r.cols.iter().enumerate() {
        let x = f.x(k);
        for y in g.n_conts.iter().chain(&g.p_conts) {
            c.rect(&cont, Rect::new(x - f.cont / 2, *y, x + f.cont / 2, y + f.cont));
        }
        let n_gate = matches!(pl.slot(false, k), Slot::Gate(_));
        let p_gate = matches!(pl.slot(true, k), Slot::Gate(_));
        let n_bot = f.n_act_y0 - f.poly_endcap;
        let p_top = f.p_act_y1 + f.poly_endcap;
        let mut pads = Vec::new();
        if let Some(y) = g.shared_pad {
            c.rect(&poly, Rect::new(x - hp, n_bot, x + hp, p_top));
            pads.push(y);
        }
        if let Some(y) = g.n_pad {
            c.rect(&poly, Rect::new(x - hp, n_bot, x + hp, y + pad));
            pads.push(y);
        }
        if let Some(y) = g.p_pad {
            c.rect(&poly, Rect::new(x - hp, y, x + hp, p_top));
            pads.push(y);
        }
        debug_assert!(n_gate || p_gate || pads.is_empty());
        for y in pads {
            c.rect(&poly, Rect::new(x - pad / 2, y, x + pad / 2, y + pad));
            let cy = y + f.poly_enc_cont;
            c.rect(&cont, Rect::new(x - f.cont / 2, cy, x + f.cont / 2, cy + f.cont));
        }
    }

    // Routing.
    let hm = f.m1_w / 2;
    for (k, _, y0, y1) in &r.stripes {
        c.rect(&m1, Rect::new(f.x(*k) - hm, *y0, f.x(*k) + hm, *y1));
    }
    for (k, y) in &r.vias {
        c.rect(&via1, Rect::centred(f.x(*k), *y, f.via, f.via));
    }
    let mut metal2_rects = Vec::new();
    let mut routes = Vec::new();
    for (net, y, a, b) in &r.m2 {
        let rr = Rect::new(f.x(*a) - f.via_reach(), y - f.m2_w / 2, f.x(*b) + f.via_reach(), y - f.m2_w / 2 + f.m2_w);
        c.rect(&m2, rr);
        metal2_rects.push(rr);
        routes.push((net.clone(), "Metal2".to_string(), rr));
    }
    for (k, net, y0, y1) in &r.stripes {
        routes.push((net.clone(), "Metal1".to_string(), Rect::new(f.x(*k) - hm, *y0, f.x(*k) + hm, *y1)));
    }

    // Pins: the longest Metal1 stripe of each signal port, on its column's routing track.
    let mut pins = Vec::new();
    for p in devs.ports.iter().filter(|p| !devs.is_supply(p)) {
        let best = r.stripes.iter().filter(|s| &s.1 == p).max_by_key(|s| (s.3 - s.2, std::cmp::Reverse(s.0)));
        if let Some((k, _, y0, y1)) = best {
            let pr = Rect::new(f.x(*k) - hm, *y0, f.x(*k) + hm, *y1);
            c.rect(&m1pin, pr);
            c.label(&m1txt, p, Point::new(f.x(*k), (y0 + y1) / 2));
            pins.push((p.clone(), pr));
        }
        // The port's Metal2 is part of the pin too (the router's access from Metal3).
        for (_, _, rr) in routes.iter().filter(|(n, l, _)| n == p && l == "Metal2") {
            c.rect(&m2pin, *rr);
            c.label(&m2txt, p, Point::new((rr.x0 + rr.x1) / 2, (rr.y0 + rr.y1) / 2));
        }
    }
    Generated {
        cell: c,
        width_sites: w / row.site_width,
        width_nm: w,
        transistors: devs.list.len(),
        pins,
        metal2_rects,
        routes,
    }
}
