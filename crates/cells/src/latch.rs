use geom::{contact_column, Cell, GeomError, Rect, RuleSet};
use topology::{Netlist, Polarity};

use crate::draw::Draw;
use crate::template::{Template, NWELL, PSD_OVERHANG, PSD_PTAP_LOWER};

/// Heights of the device bands and wiring tracks (nm). The upper row mirrors the lower
/// one about the middle rail.
///
/// Lower row, bottom up: NMOS band, channel with tracks t1 (gate pads) and t2 (wire only),
/// PMOS band, track t3 (gate pads) under the middle rail. Upper row, bottom up: track t3u
/// over the middle rail, PMOS band, channel with tracks u1 and u2, NMOS band.
struct Rows {
    n_lower: (i64, i64),
    p_lower: (i64, i64),
    p_upper: (i64, i64),
    n_upper: (i64, i64),
    n_strap: (i64, i64),
    p_strap: (i64, i64),
    n_strap_upper: (i64, i64),
    p_strap_upper: (i64, i64),
    t1: i64,
    t2: i64,
    t3: i64,
    t3u: i64,
    u1: i64,
    u2: i64,
}

/// Span of the Metal1 strap over a contact column that fills a band.
fn strap_span(rules: &RuleSet, band: (i64, i64)) -> Result<(i64, i64), GeomError> {
    let conts = contact_column(rules, 0, band.0, band.1)?;
    let bottom = conts.iter().map(|c| c.y0).min().unwrap_or(band.0);
    let top = conts.iter().map(|c| c.y1).max().unwrap_or(band.1);
    Ok((bottom - rules.m1_endcap_cont, top + rules.m1_endcap_cont))
}

impl Rows {
    fn new(
        template: &Template,
        rules: &RuleSet,
        nmos_width: i64,
        pmos_width: i64,
    ) -> Result<Rows, GeomError> {
        let height = template.height();
        let mirror = |(y0, y1): (i64, i64)| (height - y1, height - y0);
        let cont_half = rules.cont_size / 2;
        let pad_half = cont_half + rules.m1_endcap_cont;

        let n_bottom = PSD_PTAP_LOWER.1 + rules.psd_to_ngate;
        let n_lower = (n_bottom, n_bottom + nmos_width);

        // t3 sits between the PMOS band and the middle rail
        let rail_bottom = template.row_height - template.rail_width / 2;
        let p_top = rail_bottom - rules.m1_space - pad_half - cont_half - rules.poly_cont_to_activ;
        let p_lower = (p_top - pmos_width, p_top);
        if p_lower.0 < NWELL.0 + rules.nwell_over_pactiv {
            return Err(GeomError(format!(
                "a PMOS {pmos_width} nm wide does not fit the band between the NWell edge and t3"
            )));
        }

        let n_strap = strap_span(rules, n_lower)?;
        let p_strap = strap_span(rules, p_lower)?;
        let t1 = (n_lower.1 + rules.poly_cont_to_activ + cont_half)
            .max(n_strap.1 + rules.m1_space + pad_half);
        let t2 = t1 + pad_half + rules.m1_space + rules.m1_width / 2;
        if t2 + rules.m1_width / 2 + rules.m1_space > p_strap.0 {
            return Err(GeomError(
                "the lower channel has no room for two tracks".to_string(),
            ));
        }
        let t3 = p_top + rules.poly_cont_to_activ + cont_half;

        let p_upper = mirror(p_lower);
        let n_upper = mirror(n_lower);
        let u1 = p_upper.1 + rules.poly_cont_to_activ + cont_half;
        let u2 = height - n_strap.1 - rules.m1_space - pad_half;
        let pad_poly = rules.cont_size + 2 * rules.poly_over_cont;
        if u2 - u1 < pad_poly + rules.poly_space
            || u2 + cont_half + rules.poly_cont_to_activ > n_upper.0
        {
            return Err(GeomError(
                "the upper channel has no room for two pad tracks".to_string(),
            ));
        }
        Ok(Rows {
            n_lower,
            p_lower,
            p_upper,
            n_upper,
            n_strap,
            p_strap,
            n_strap_upper: mirror(n_strap),
            p_strap_upper: mirror(p_strap),
            t1,
            t2,
            t3,
            t3u: height - t3,
            u1,
            u2,
        })
    }
}

/// Gate columns and diffusion contacts (x, nm), left to right. Columns a, c, b, q, r, rdd
/// and s cross the middle rail.
struct Columns {
    x0: i64,
    a: i64,
    x2: i64,
    c: i64,
    x4: i64,
    b: i64,
    x6: i64,
    q: i64,
    r: i64,
    rdd: i64,
    s: i64,
    z: i64,
    sites: i64,
}

impl Columns {
    fn new(template: &Template, rules: &RuleSet) -> Columns {
        let grid = |v: i64| (v + rules.grid - 1) / rules.grid * rules.grid;
        // Activ to a side edge: half of Act.b, and pSD.c inside the implant's overhang
        let margin = grid(rules.activ_space / 2).max(rules.psd_over_pactiv - PSD_OVERHANG);
        let cont_to_edge = rules.cont_size / 2 + rules.activ_over_cont;
        let contacted = rules.gate_to_cont();
        let gap = cont_to_edge + rules.poly_to_activ + rules.poly_width / 2;
        let wires = rules.m1_width + rules.m1_space; // two narrow verticals of two nets
        let pad_to_poly =
            rules.cont_size / 2 + rules.poly_over_cont + rules.poly_space + rules.poly_width / 2;

        // the WE pad on t3u clears the upper VDD strap left of it
        let a = margin + cont_to_edge + wires;
        let x0 = a - contacted;
        let x2 = a + contacted;
        let c = (x2 + contacted).max(a + contacted + gap);
        let x4 = c + contacted;
        let b = x4 + contacted;
        let x6 = b + contacted;
        // the we_n pad on u1 clears the qb strap of the forward inverter
        let q = (b + wires + contacted).max(x6 + gap);
        let r = q + 2 * contacted;
        let rdd = r + contacted + gap;
        let s = rdd + (rules.poly_width + rules.poly_space).max(pad_to_poly);
        let z = s + wires;
        let right = z + cont_to_edge + margin;
        let sites = (right + template.site_width - 1) / template.site_width;
        Columns {
            x0,
            a,
            x2,
            c,
            x4,
            b,
            x6,
            q,
            r,
            rdd,
            s,
            z,
            sites,
        }
    }

    fn crossings(&self) -> [i64; 7] {
        [self.a, self.c, self.b, self.q, self.r, self.rdd, self.s]
    }
}

/// One width for every device of a polarity, drawn as one finger filling its band.
fn band_width(netlist: &Netlist, polarity: Polarity, rules: &RuleSet) -> Result<i64, GeomError> {
    let mut width = None;
    for device in netlist
        .devices
        .iter()
        .filter(|d| d.polarity() == Some(polarity))
    {
        let w = (device.width_um * 1000.0).round() as i64;
        let l = (device.length_um * 1000.0).round() as i64;
        if l != rules.poly_width {
            return Err(GeomError(format!(
                "{}: {} has L = {l} nm and gates are drawn {} nm long",
                netlist.name, device.name, rules.poly_width
            )));
        }
        match width {
            None => width = Some(w),
            Some(first) if first != w => {
                return Err(GeomError(format!(
                    "{}: {} is {w} nm wide and the band holds {first} nm",
                    netlist.name, device.name
                )))
            }
            _ => {}
        }
    }
    width.ok_or_else(|| GeomError(format!("{}: no {polarity:?} device", netlist.name)))
}

pub fn ix_lat_x1(
    netlist: &Netlist,
    template: &Template,
    rules: &RuleSet,
) -> Result<Cell, GeomError> {
    let nmos = band_width(netlist, Polarity::Nmos, rules)?;
    let pmos = band_width(netlist, Polarity::Pmos, rules)?;
    let rows = Rows::new(template, rules, nmos, pmos)?;
    let x = Columns::new(template, rules);
    let base = template.base(&netlist.name, x.sites, &x.crossings(), rules)?;
    let mut d = Draw { cell: base, rules };

    let row = template.row_height;
    let top = template.height();
    let half_rail = template.rail_width / 2;
    let endcap = rules.poly_endcap;
    let pad_poly_half = rules.cont_size / 2 + rules.poly_over_cont;
    let edge = rules.cont_size / 2 + rules.activ_over_cont;
    let wire = rules.m1_width / 2;
    let pin_half = template.pin_width / 2;
    let low_n = (rows.n_lower.0 - endcap, rows.n_lower.1 + endcap);
    let up_n = (rows.n_upper.0 - endcap, rows.n_upper.1 + endcap);

    // DIFFUSION
    let left = x.x0 - edge;
    let right = x.x6 + edge;
    let read_left = x.rdd - rules.gate_to_cont() - edge;
    let read_right = x.z + edge;
    for band in [rows.n_lower, rows.p_lower] {
        d.activ(left, right, band);
        d.activ(read_left, read_right, band);
    }
    let vdd_upper = x.a - rules.m1_width - rules.m1_space;
    let wen_out = x.a + rules.gate_to_cont();
    let qb_out = x.q - rules.gate_to_cont();
    let shared = x.q + rules.gate_to_cont();
    let ren_out = x.r + rules.gate_to_cont();
    for band in [rows.p_upper, rows.n_upper] {
        d.activ(vdd_upper - edge, wen_out + edge, band);
        d.activ(qb_out - edge, ren_out + edge, band);
    }

    // GATES
    // write side: WE on TG-N and the keeper's PMOS clock, qb on the keeper, we_n on the
    // keeper's NMOS clock and TG-P; the first two go on to the upper row
    d.gate(x.a, low_n.0, up_n.1, "WE");
    d.gate(x.c, low_n.0, rows.u2, "qb");
    d.gate(x.b, low_n.0, rows.u1, "we_n");
    // q reaches the forward inverter above through a gap in the lower PMOS band
    d.gate(x.q, rows.t1, up_n.1, "q");
    d.gate(x.r, rows.t1, up_n.1, "RE");
    d.gate(x.rdd, low_n.0, rows.u1, "qb");
    // split read select: RE below the channel, re_n above it
    d.gate(x.s, low_n.0, rows.t1, "RE");
    d.gate(x.s, rows.p_lower.0 - endcap, rows.u2, "re_n");
    if rows.t1 + pad_poly_half + rules.poly_space > rows.p_lower.0 - endcap {
        return Err(GeomError(
            "ix_lat_x1: the split read gate has no room in the lower channel".to_string(),
        ));
    }

    // gate pads
    let we_pad = d.poly_pad(x.a, rows.t3u, "WE");
    let qb_pad_c = d.poly_pad(x.c, rows.u2, "qb");
    let we_n_pad = d.poly_pad(x.b, rows.u1, "we_n");
    let q_pad_low = d.poly_pad(x.q, rows.t1, "q");
    let q_pad_high = d.poly_pad(x.q, rows.t3, "q");
    let re_pad = d.poly_pad(x.r, rows.t1, "RE");
    let qb_pad_read = d.poly_pad(x.rdd, rows.u1, "qb");
    let re_pad_read = d.poly_pad(x.s, rows.t1, "RE");
    let re_n_pad_low = d.poly_pad(x.s, rows.t3u, "re_n");
    let re_n_pad_high = d.poly_pad(x.s, rows.u2, "re_n");

    // LOWER ROW CONTACTS
    let d_n = d.diffusion(x.x0, rows.n_lower, "D")?;
    d.diffusion(x.x0, rows.p_lower, "VDD")?;
    d.riser(x.x0, rows.p_strap.1 - wire, row - half_rail, "VDD");
    let q_n = d.diffusion(x.x2, rows.n_lower, "q")?;
    let q_p = d.diffusion(x.x4, rows.p_lower, "q")?;
    d.diffusion(x.x6, rows.n_lower, "VSS")?;
    d.riser(x.x6, 0, rows.n_strap.0 + wire, "VSS");
    let d_p = d.diffusion(x.x6, rows.p_lower, "D")?;
    let read_supply = x.rdd - rules.gate_to_cont();
    d.diffusion(read_supply, rows.n_lower, "VSS")?;
    d.riser(read_supply, 0, rows.n_strap.0 + wire, "VSS");
    d.diffusion(read_supply, rows.p_lower, "VDD")?;
    d.riser(read_supply, rows.p_strap.1 - wire, row - half_rail, "VDD");
    let z_n = d.diffusion(x.z, rows.n_lower, "Z")?;
    let z_p = d.diffusion(x.z, rows.p_lower, "Z")?;

    // LOWER ROW WIRES
    // D joins its NMOS end at the left to its PMOS end at x6 along t2
    let d_pin = Rect::new(x.x0 - pin_half, d_n.y0, x.x0 + pin_half, rows.t2 + wire);
    d.pin(d_pin, "D");
    d.track(rows.t2, d_pin.x0, x.x6 + wire, "D");
    d.riser(x.x6, rows.t2 - wire, d_p.y1, "D");
    // q: NMOS side along t1, PMOS side along t3, joined through the q gate
    d.riser(x.x2, q_n.y0, rows.t1 + wire, "q");
    d.track(rows.t1, x.x2 - wire, q_pad_low.x1, "q");
    d.riser(x.x4, q_p.y0, rows.t3 + wire, "q");
    d.track(rows.t3, x.x4 - wire, q_pad_high.x1, "q");
    // RE pin over both RE pads
    let re_pin = Rect::new(
        re_pad.x0,
        rows.n_strap.1 + rules.m1_space,
        re_pad_read.x1,
        re_pad.y1.max(rows.t1 + template.pin_width),
    );
    d.pin(re_pin, "RE");
    // Z: wide over both straps, narrow beside the RE pad
    let z_wide = |strap: Rect| Rect::new(x.z - pin_half, strap.y0, x.z + pin_half, strap.y1);
    d.pin(z_wide(z_n), "Z");
    d.m1(z_wide(z_p), "Z");
    d.riser(x.z, z_n.y1 - wire, z_p.y0 + wire, "Z");

    // UPPER ROW CONTACTS
    d.diffusion(vdd_upper, rows.p_upper, "VDD")?;
    d.riser(
        vdd_upper,
        row + half_rail,
        rows.p_strap_upper.0 + wire,
        "VDD",
    );
    d.diffusion(vdd_upper, rows.n_upper, "VSS")?;
    d.riser(vdd_upper, rows.n_strap_upper.1 - wire, top, "VSS");
    let wen_p = d.diffusion(wen_out, rows.p_upper, "we_n")?;
    let wen_n = d.diffusion(wen_out, rows.n_upper, "we_n")?;
    let qb_p = d.diffusion(qb_out, rows.p_upper, "qb")?;
    let qb_n = d.diffusion(qb_out, rows.n_upper, "qb")?;
    let vdd_shared = d.diffusion(shared, rows.p_upper, "VDD")?;
    d.riser(shared, row + half_rail, vdd_shared.y0 + wire, "VDD");
    let vss_shared = d.diffusion(shared, rows.n_upper, "VSS")?;
    d.riser(shared, vss_shared.y1 - wire, top, "VSS");
    let ren_p = d.diffusion(ren_out, rows.p_upper, "re_n")?;
    let ren_n = d.diffusion(ren_out, rows.n_upper, "re_n")?;

    // UPPER ROW WIRES
    // WE pin along t3u, under the upper PMOS band
    let we_pin = Rect::new(
        we_pad.x0,
        row + half_rail + rules.m1_space,
        (x.c + x.b) / 2,
        rows.p_strap_upper.0 - rules.m1_space,
    );
    d.pin(we_pin, "WE");
    // we_n: both ends of the WE_N inverter to the we_n pad along u1; the rise to the
    // NMOS end keeps left of the qb pad on u2
    let jog = x.c - qb_pad_c.width() / 2 - rules.m1_space - wire;
    d.riser(wen_out, wen_p.y1 - wire, rows.u1 + wire, "we_n");
    d.track(rows.u1, jog - wire, we_n_pad.x1, "we_n");
    d.riser(jog, rows.u1 - wire, wen_n.y1, "we_n");
    // qb: the forward inverter's ends joined, then to the qb pads on u2 and u1
    d.riser(qb_out, qb_p.y1 - wire, qb_n.y0 + wire, "qb");
    d.track(rows.u2, qb_pad_c.x0, qb_out + wire, "qb");
    d.track(rows.u1, qb_out - wire, qb_pad_read.x1, "qb");
    // re_n: PMOS end along t3u and NMOS end along u2, joined through the re_n gate
    d.riser(ren_out, rows.t3u - wire, ren_p.y0 + wire, "re_n");
    d.track(rows.t3u, ren_out - wire, re_n_pad_low.x1, "re_n");
    d.riser(ren_out, rows.u2 - wire, ren_n.y0 + wire, "re_n");
    d.track(rows.u2, ren_out - wire, re_n_pad_high.x1, "re_n");

    Ok(d.cell)
}
