//! The threshold-referenced current reference.

pub mod layout;
pub mod recipe;
pub mod sizes;

use crate::netlist::{Cell, Circuit, MosPins, Net, NWell, PSub, Rail, ResPins};
use sizes::*;

/// The reference as a subcircuit of another block.
pub struct Iref;

pub struct IrefPins<'a> {
    pub vdd: &'a Rail<NWell>,
    pub vss: &'a Rail<PSub>,
    pub en: &'a Net,
    pub iout: &'a Net,
}

impl Cell for Iref {
    type Pins<'a> = IrefPins<'a>;

    fn circuit() -> Circuit {
        circuit()
    }

    fn order(pins: &IrefPins<'_>) -> Vec<Net> {
        vec![pins.vdd.net().clone(), pins.vss.net().clone(), pins.en.clone(), pins.iout.clone()]
    }
}

pub fn circuit() -> Circuit {
    let vdd: Rail<NWell> = Rail::new("VDD");
    let vss: Rail<PSub> = Rail::new("VSS");
    let (en, iout) = (Net::new("EN"), Net::new("IOUT"));
    let mut c = Circuit::new("iref", &[vdd.net(), vss.net(), &en, &iout]);
    add_loop(&mut c, &vdd, &vss, &en, |c, pg, nd| {
        for (name, drain) in [("MP1", pg), ("MP2", nd), ("MP3", &iout)] {
            for unit in 1..=MIRROR_UNITS {
                c.add(MirrorUnit::new(&format!("{name}_{unit}"), MosPins { d: drain, g: pg, s: vdd.net(), b: &vdd }));
            }
        }
    });
    c
}

/// Adds the self-bias loop with its compensation, enable and start-up devices. `mirror`
/// adds the PMOS mirror on PG: MP1 as the diode, MP2 into ND and the output devices.
pub fn add_loop(c: &mut Circuit, vdd: &Rail<NWell>, vss: &Rail<PSub>, en: &Net, mirror: impl FnOnce(&mut Circuit, &Net, &Net)) {
    let (pg, nd, nx) = (Net::new("PG"), Net::new("ND"), Net::new("NX"));
    let (enb, su, sx) = (Net::new("ENB"), Net::new("SU"), Net::new("SX"));

    // reference branch
    for half in 1..=2 {
        c.add(Mn1Half::new(&format!("MN1_{half}"), MosPins { d: &nd, g: &nx, s: vss.net(), b: vss }));
    }
    let taps: Vec<Net> = (1..RREF_SEGMENTS).map(|i| Net::new(&format!("NR{i}"))).collect();
    for i in 0..RREF_SEGMENTS {
        let top = if i == 0 { &nx } else { &taps[i - 1] };
        let bottom = if i + 1 == RREF_SEGMENTS { vss.net() } else { &taps[i] };
        c.add(RrefSegment::new(&format!("RREF{}", i + 1), ResPins { p: top, n: bottom, b: vss }));
    }

    // clamp
    for half in 1..=2 {
        c.add(Mn2Half::new(&format!("MN2_{half}"), MosPins { d: &pg, g: &nd, s: &nx, b: vss }));
    }

    // mirror and output
    mirror(c, &pg, &nd);

    // compensation
    // Without these capacitors the loop keeps under 45 degrees of phase margin at
    // MN2's gate, and after the start-up kick it falls back to zero and is kicked
    // again every 50 ns at ff. MCD on ND sets the dominant pole, and MCP on PG
    // shorts the positive path through the mirror at high frequency. MCD is an
    // NMOS to VSS because ND sits two VGS above VSS: a PMOS to VDD kept only about
    // 0.2 V across its gate at 1.08 V and lost most of its capacitance there.
    c.add(PgCapacitor::new("MCP", MosPins { d: vdd.net(), g: &pg, s: vdd.net(), b: vdd }));
    c.add(NdCapacitor::new("MCD", MosPins { d: vss.net(), g: &nd, s: vss.net(), b: vss }));

    // enable: EN low holds PG high and ND, NX low, and opens the start-up path
    c.add(EnablePmos::new("MENP", MosPins { d: &enb, g: en, s: vdd.net(), b: vdd }));
    c.add(EnableNmos::new("MENN", MosPins { d: &enb, g: en, s: vss.net(), b: vss }));
    c.add(EnablePmos::new("MEN1", MosPins { d: &pg, g: en, s: vdd.net(), b: vdd }));
    c.add(EnableNmos::new("MEN2", MosPins { d: &nd, g: &enb, s: vss.net(), b: vss }));
    c.add(EnableNmos::new("MEN3", MosPins { d: &nx, g: &enb, s: vss.net(), b: vss }));
    c.add(EnableNmos::new("MEN4", MosPins { d: &sx, g: en, s: vss.net(), b: vss }));

    // start-up: SU is high only while ND and NX sit at zero
    c.add(Msp::new("MSP", MosPins { d: &su, g: &nd, s: vdd.net(), b: vdd }));
    c.add(Msn::new("MSN", MosPins { d: &su, g: &nx, s: vss.net(), b: vss }));
    c.add(Msu::new("MSU", MosPins { d: &pg, g: &su, s: &sx, b: vss }));
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Device;

    #[test]
    fn loop_is_closed_as_drawn() {
        let c = circuit();
        for half in ["1", "2"] {
            let mn1 = c.mos(&format!("MN1_{half}")).unwrap();
            assert_eq!((mn1.d.name(), mn1.g.name(), mn1.s.name()), ("ND", "NX", "VSS"));
            let mn2 = c.mos(&format!("MN2_{half}")).unwrap();
            assert_eq!((mn2.d.name(), mn2.g.name(), mn2.s.name()), ("PG", "ND", "NX"));
        }
        for unit in 1..=MIRROR_UNITS {
            let mp1 = c.mos(&format!("MP1_{unit}")).unwrap();
            assert_eq!((mp1.d.name(), mp1.g.name()), ("PG", "PG"));
            assert_eq!(c.mos(&format!("MP2_{unit}")).unwrap().d.name(), "ND");
            assert_eq!(c.mos(&format!("MP3_{unit}")).unwrap().d.name(), "IOUT");
        }
    }

    #[test]
    fn mn1_is_not_a_diode() {
        let c = circuit();
        let mn1 = c.mos("MN1_1").unwrap();
        assert_ne!(mn1.d, mn1.g);
    }

    #[test]
    fn enable_holds_all_three_loop_nets() {
        let c = circuit();
        let held = |net: &str, gate: &str, rail: &str| {
            c.devices.iter().any(|d| match d {
                Device::Mos(m) => m.d.name() == net && m.g.name() == gate && m.s.name() == rail,
                _ => false,
            })
        };
        assert!(held("PG", "EN", "VDD"));
        assert!(held("ND", "ENB", "VSS"));
        assert!(held("NX", "ENB", "VSS"));
        let cut = c.mos("MEN4").unwrap();
        assert_eq!((cut.g.name(), cut.d.name()), ("EN", "SX"));
        assert_eq!(c.mos("MSU").unwrap().s.name(), "SX");
    }

    #[test]
    fn compensation_sits_on_pg_and_nd() {
        let c = circuit();
        for (name, net, rail) in [("MCP", "PG", "VDD"), ("MCD", "ND", "VSS")] {
            let cap = c.mos(name).unwrap();
            assert_eq!((cap.g.name(), cap.d.name(), cap.s.name()), (net, rail, rail));
        }
    }

    #[test]
    fn rref_is_one_chain_from_nx_to_vss() {
        let c = circuit();
        let mut net = "NX".to_string();
        for i in 1..=RREF_SEGMENTS {
            match c.device(&format!("RREF{i}")) {
                Some(Device::Res(r)) => {
                    assert_eq!(r.p.name(), net);
                    net = r.n.name().to_string();
                }
                other => panic!("RREF{i}: {other:?}"),
            }
        }
        assert_eq!(net, "VSS");
    }
}
