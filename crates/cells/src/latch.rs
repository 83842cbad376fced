use geom::{contact_column, poly_contact, via1, Cell, GeomError, LayerKind, Rect, RuleSet};
use topology::{Device, Netlist};

use crate::template::Template;

// DEVICE BANDS (nm)
const N_LOWER: (i64, i64) = (480, 1120);
const P_LOWER: (i64, i64) = (2080, 3000);
const P_UPPER: (i64, i64) = (4260, 5180);
const N_UPPER: (i64, i64) = (6400, 7040);

// GATE TRACKS BETWEEN THE BANDS (centre y)
const TRACK_WE: i64 = 1360;
const TRACK_WE_N: i64 = 1840;
const TRACK_RE_N: i64 = 5420;
const TRACK_STORE: i64 = 5785;
const TRACK_RE: i64 = 6150;

const SITES: i64 = 9;

/// Where a device is drawn: its gate centre line and the band it sits in.
struct Placement {
    device: &'static str,
    gate_x: i64,
    band: (i64, i64),
}

const PLACEMENTS: [Placement; 16] = [
    Placement {
        device: "MN_TG",
        gate_x: 1300,
        band: N_LOWER,
    },
    Placement {
        device: "MP_TG",
        gate_x: 1300,
        band: P_LOWER,
    },
    Placement {
        device: "MN_FBD",
        gate_x: 1810,
        band: N_LOWER,
    },
    Placement {
        device: "MP_FBD",
        gate_x: 1810,
        band: P_LOWER,
    },
    Placement {
        device: "MN_FBC",
        gate_x: 2120,
        band: N_LOWER,
    },
    Placement {
        device: "MP_FBC",
        gate_x: 2600,
        band: P_LOWER,
    },
    Placement {
        device: "MN_WEN",
        gate_x: 3360,
        band: N_LOWER,
    },
    Placement {
        device: "MP_WEN",
        gate_x: 3360,
        band: P_LOWER,
    },
    Placement {
        device: "MN_REN",
        gate_x: 960,
        band: N_UPPER,
    },
    Placement {
        device: "MP_REN",
        gate_x: 960,
        band: P_UPPER,
    },
    Placement {
        device: "MN_FWD",
        gate_x: 1555,
        band: N_UPPER,
    },
    Placement {
        device: "MP_FWD",
        gate_x: 1555,
        band: P_UPPER,
    },
    Placement {
        device: "MN_RDD",
        gate_x: 3050,
        band: N_UPPER,
    },
    Placement {
        device: "MP_RDD",
        gate_x: 3050,
        band: P_UPPER,
    },
    Placement {
        device: "MN_RDS",
        gate_x: 3360,
        band: N_UPPER,
    },
    Placement {
        device: "MP_RDS",
        gate_x: 3360,
        band: P_UPPER,
    },
];

struct Draw<'a> {
    cell: Cell,
    rules: &'a RuleSet,
}

impl Draw<'_> {
    fn m1(&mut self, rect: Rect, net: &str) {
        self.cell.add_net(LayerKind::Metal1, rect, net);
    }

    /// A gate from y0 to y1, straight and of the drawn length.
    fn gate(&mut self, x: i64, y0: i64, y1: i64, net: &str) {
        let half = self.rules.poly_width / 2;
        self.cell.add_net(
            LayerKind::GatPoly,
            Rect::new(x - half, y0, x + half, y1),
            net,
        );
    }

    /// A contact on a poly pad. `pad_x` gives the pad's x extent, the contact is
    /// placed at `contact_x`; Metal1 is left to the track that lands on it.
    fn gate_contact(&mut self, contact_x: i64, y: i64, pad_x: (i64, i64), net: &str) {
        let (cont, pad) = poly_contact(self.rules, contact_x, y);
        let pad = Rect::new(pad_x.0.min(pad.x0), pad.y0, pad_x.1.max(pad.x1), pad.y1);
        self.cell.add_net(LayerKind::GatPoly, pad, net);
        self.cell.add_net(LayerKind::Cont, cont, net);
    }

    /// Diffusion contacts in a column and the Metal1 strap over them, `strap_width` wide.
    /// Returns the strap.
    fn source_drain(
        &mut self,
        x: i64,
        band: (i64, i64),
        strap_width: i64,
        net: &str,
    ) -> Result<Rect, GeomError> {
        let conts = contact_column(self.rules, x, band.0, band.1)?;
        let top = conts.iter().map(|c| c.y1).max().unwrap_or(band.1);
        let bottom = conts.iter().map(|c| c.y0).min().unwrap_or(band.0);
        for cont in conts {
            self.cell.add_net(LayerKind::Cont, cont, net);
        }
        let strap = Rect::new(
            x - strap_width / 2,
            bottom - self.rules.m1_endcap_cont,
            x + strap_width / 2,
            top + self.rules.m1_endcap_cont,
        );
        self.m1(strap, net);
        Ok(strap)
    }

    /// A Via1 with its pads. `along_track` puts the end caps along a horizontal gate track
    /// rather than along a vertical strap.
    fn via(&mut self, x: i64, y: i64, along_track: bool, net: &str) {
        let via = via1(self.rules, x, y, !along_track);
        self.cell.add_net(LayerKind::Via1, via.cut, net);
        self.cell.add_net(LayerKind::Metal1, via.metal1, net);
        self.cell.add_net(LayerKind::Metal2, via.metal2, net);
    }

    fn m2(&mut self, x: i64, y0: i64, y1: i64, net: &str) {
        let half = self.rules.m2_width / 2;
        let cap = self.rules.via1_size / 2 + self.rules.m2_endcap_via1;
        self.cell.add_net(
            LayerKind::Metal2,
            Rect::new(x - half, y0 - cap, x + half, y1 + cap),
            net,
        );
    }

    fn activ(&mut self, x0: i64, x1: i64, band: (i64, i64)) {
        self.cell
            .add(LayerKind::Activ, Rect::new(x0, band.0, x1, band.1));
    }

    fn pin(&mut self, rect: Rect, net: &str) {
        self.m1(rect, net);
        self.cell.add_net(LayerKind::Metal1Pin, rect, net);
        self.cell.label(
            LayerKind::Metal1Text,
            net,
            (rect.x0 + rect.x1) / 2,
            (rect.y0 + rect.y1) / 2,
        );
    }
}

fn placed_device<'a>(netlist: &'a Netlist, placement: &Placement) -> Result<&'a Device, GeomError> {
    netlist
        .devices
        .iter()
        .find(|d| d.name == placement.device)
        .ok_or_else(|| {
            GeomError(format!(
                "ix_lat_x1: device {} is not in the netlist",
                placement.device
            ))
        })
}

/// Checks that the netlist holds exactly the devices that are drawn, and that each
/// fits its band in one finger.
fn check_devices(netlist: &Netlist, rules: &RuleSet) -> Result<(), GeomError> {
    for placement in &PLACEMENTS {
        let device = placed_device(netlist, placement)?;
        let band = placement.band.1 - placement.band.0;
        let width = (device.width_um * 1000.0).round() as i64;
        let length = (device.length_um * 1000.0).round() as i64;
        if width != band {
            return Err(GeomError(format!(
                "ix_lat_x1: {} is {} nm wide in the netlist and its band holds {} nm",
                device.name, width, band
            )));
        }
        if length != rules.poly_width {
            return Err(GeomError(format!(
                "ix_lat_x1: {} has L = {} nm and gates are drawn {} nm long",
                device.name, length, rules.poly_width
            )));
        }
    }
    for device in &netlist.devices {
        if !PLACEMENTS.iter().any(|p| p.device == device.name) {
            return Err(GeomError(format!(
                "ix_lat_x1: device {} has no placement",
                device.name
            )));
        }
    }
    Ok(())
}

/// Checks that each device's gate is drawn across its band on the net that the netlist gives.
fn check_gates(cell: &Cell, netlist: &Netlist) -> Result<(), GeomError> {
    for placement in &PLACEMENTS {
        let device = placed_device(netlist, placement)?;
        let crossing = cell.on(LayerKind::GatPoly).find(|shape| {
            (shape.rect.x0 + shape.rect.x1) / 2 == placement.gate_x
                && shape.rect.y0 < placement.band.0
                && shape.rect.y1 > placement.band.1
        });
        match crossing.and_then(|shape| shape.net.as_deref()) {
            Some(net) if net == device.gate => {}
            found => {
                return Err(GeomError(format!(
                    "ix_lat_x1: gate of {} at x = {} nm is drawn on {:?}, the netlist gives {}",
                    device.name, placement.gate_x, found, device.gate
                )))
            }
        }
    }
    Ok(())
}

pub fn ix_lat_x1(
    netlist: &Netlist,
    template: &Template,
    rules: &RuleSet,
) -> Result<Cell, GeomError> {
    check_devices(netlist, rules)?;
    let base = template.base("ix_lat_x1", SITES, rules)?;
    let mut d = Draw { cell: base, rules };
    let endcap = rules.poly_endcap;
    let cont = rules.cont_size;
    let m1_cap = rules.m1_endcap_cont;
    let via_strap = rules.via1_size + 2 * rules.m1_over_via1;
    let row = template.row_height;
    let top = template.height();

    // LOWER ROW: WRITE GATE, KEEPER AND WE_N
    d.activ(810, 3850, N_LOWER);
    d.activ(810, 3850, P_LOWER);
    let n_low = (N_LOWER.0 - endcap, N_LOWER.1 + endcap);
    let p_low = (P_LOWER.0 - endcap, P_LOWER.1 + endcap);
    let pad_half = cont / 2 + rules.poly_over_cont;

    // write transmission gate, split: NMOS on WE, PMOS on WE_N
    d.gate(1300, n_low.0, TRACK_WE + pad_half, "WE");
    d.gate_contact(1385, TRACK_WE, (1235, 1535), "WE");
    d.gate(1300, TRACK_WE_N - pad_half, p_low.1, "we_n");
    d.gate_contact(1385, TRACK_WE_N, (1235, 1535), "we_n");

    // keeper data gate, contacted above the PMOS band
    d.gate(1810, n_low.0, p_low.1, "qb");
    d.gate_contact(2055, 3220, (1745, 2205), "qb");

    // keeper clocks, split
    d.gate(2120, n_low.0, TRACK_WE_N + pad_half, "we_n");
    d.gate_contact(2205, TRACK_WE_N, (2055, 2355), "we_n");
    d.gate(2600, TRACK_WE - pad_half, p_low.1, "WE");
    d.gate_contact(2685, TRACK_WE, (2535, 2835), "WE");

    // WE_N inverter
    d.gate(3360, n_low.0, p_low.1, "WE");
    d.gate_contact(3360, TRACK_WE, (3210, 3510), "WE");

    // lower diffusion columns
    let d_n = d.source_drain(960, N_LOWER, cont, "D")?;
    let d_p = d.source_drain(960, P_LOWER, cont, "D")?;
    d.source_drain(1555, N_LOWER, via_strap, "q")?;
    d.source_drain(1555, P_LOWER, via_strap, "q")?;
    let vss = d.source_drain(2855, N_LOWER, cont, "VSS")?;
    d.m1(Rect::new(vss.x0, 0, vss.x1, vss.y1), "VSS");
    let vdd = d.source_drain(2855, P_LOWER, cont, "VDD")?;
    d.m1(Rect::new(vdd.x0, vdd.y0, vdd.x1, row), "VDD");
    let wen_n = d.source_drain(3700, N_LOWER, cont, "we_n")?;
    let wen_p = d.source_drain(3700, P_LOWER, cont, "we_n")?;
    d.m1(Rect::new(wen_n.x0, wen_n.y0, wen_n.x1, wen_p.y1), "we_n");

    // lower gate tracks
    let track = |y: i64| (y - cont / 2, y + cont / 2);
    let (we0, we1) = track(TRACK_WE);
    let (wn0, wn1) = track(TRACK_WE_N);
    d.m1(Rect::new(1385 - cont / 2 - m1_cap, we0, 3440, we1), "WE");
    d.m1(
        Rect::new(1385 - cont / 2 - m1_cap, wn0, wen_n.x1, wn1),
        "we_n",
    );

    // keeper data gate pad, with the qb via
    d.m1(Rect::new(1895, 3090, 2215, 3380), "qb");
    d.via(2055, 3220, false, "qb");

    // q from both lower straps
    d.via(1555, 800, false, "q");
    d.via(1555, 2540, false, "q");

    // pins D and WE
    d.pin(Rect::new(880, d_n.y0, 1040, d_p.y1), "D");
    d.pin(Rect::new(3280, d_n.y0, 3440, we1 + m1_cap), "WE");

    // UPPER ROW: RE_N, FORWARD INVERTER AND READ STACKS
    d.activ(470, 2205, P_UPPER);
    d.activ(470, 2205, N_UPPER);
    d.activ(2645, 3990, P_UPPER);
    d.activ(2645, 3990, N_UPPER);
    let p_up = (P_UPPER.0 - endcap, P_UPPER.1 + endcap);
    let n_up = (N_UPPER.0 - endcap, N_UPPER.1 + endcap);

    // RE_N inverter
    d.gate(960, p_up.0, n_up.1, "RE");
    d.gate_contact(960, TRACK_RE, (810, 1110), "RE");

    // forward inverter
    d.gate(1555, p_up.0, n_up.1, "q");
    d.gate_contact(1555, TRACK_STORE, (1405, 1705), "q");

    // read stack, data gate
    d.gate(3050, p_up.0, n_up.1, "qb");
    d.gate_contact(2965, TRACK_STORE, (2815, 3115), "qb");

    // read stack, enable gates nearest Z, split
    d.gate(3360, p_up.0, TRACK_RE_N + pad_half, "re_n");
    d.gate_contact(3445, TRACK_RE_N, (3295, 3595), "re_n");
    d.gate(3360, TRACK_RE - pad_half, n_up.1, "RE");
    d.gate_contact(3445, TRACK_RE, (3295, 3595), "RE");

    // upper diffusion columns
    let ren_p = d.source_drain(620, P_UPPER, cont, "re_n")?;
    let ren_n = d.source_drain(620, N_UPPER, cont, "re_n")?;
    d.m1(Rect::new(ren_p.x0, ren_p.y0, ren_p.x1, ren_n.y1), "re_n");
    for x in [1300, 2795] {
        let vdd = d.source_drain(x, P_UPPER, cont, "VDD")?;
        d.m1(Rect::new(vdd.x0, row, vdd.x1, vdd.y1), "VDD");
        let vss = d.source_drain(x, N_UPPER, cont, "VSS")?;
        d.m1(Rect::new(vss.x0, vss.y0, vss.x1, top), "VSS");
    }
    d.source_drain(2055, P_UPPER, via_strap, "qb")?;
    d.source_drain(2055, N_UPPER, via_strap, "qb")?;
    let z_p = d.source_drain(3840, P_UPPER, cont, "Z")?;
    let z_n = d.source_drain(3840, N_UPPER, cont, "Z")?;

    // upper gate tracks
    let (rn0, rn1) = track(TRACK_RE_N);
    let (re0, re1) = track(TRACK_RE);
    let track_end = 3445 + cont / 2 + m1_cap;
    d.m1(Rect::new(ren_p.x0, rn0, track_end, rn1), "re_n");
    d.m1(Rect::new(880, re0, track_end, re1), "RE");
    let store = (TRACK_STORE - via_strap / 2, TRACK_STORE + via_strap / 2);
    d.m1(Rect::new(1270, store.0, 1700, store.1), "q");
    d.m1(
        Rect::new(1910, store.0, 2965 + cont / 2 + m1_cap, store.1),
        "qb",
    );

    // q and qb between the rows
    d.via(1555, TRACK_STORE, true, "q");
    d.m2(1555, 800, TRACK_STORE, "q");
    d.via(2055, 4720, false, "qb");
    d.via(2055, TRACK_STORE, true, "qb");
    d.via(2055, 6720, false, "qb");
    d.m2(2055, 3220, 6720, "qb");

    // pins RE and Z
    d.pin(Rect::new(880, re0 - m1_cap, 1040, 7090), "RE");
    d.pin(Rect::new(3760, z_p.y0, 3920, z_n.y1), "Z");

    check_gates(&d.cell, netlist)?;
    Ok(d.cell)
}
