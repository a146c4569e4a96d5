//! The resistive-feedback low-noise amplifier, biased by an `iref` instance.

pub mod layout;
pub mod parasitics;
pub mod recipe;
pub mod sizes;

use crate::blocks::iref::{Iref, IrefPins};
use crate::netlist::{CapPins, Circuit, MosPins, Net, NWell, PSub, Rail, ResPins, Sub};
use sizes::*;

pub fn circuit() -> Circuit {
    let vdd: Rail<NWell> = Rail::new("VDD");
    let vss: Rail<PSub> = Rail::new("VSS");
    let (en, rfin, rfout) = (Net::new("EN"), Net::new("RFIN"), Net::new("RFOUT"));
    let (ib, pb, pgate, ms) = (Net::new("IB"), Net::new("PB"), Net::new("PGATE"), Net::new("MS"));
    let mut c = Circuit::new("lna", &[vdd.net(), vss.net(), &en, &rfin, &rfout]);

    // reference
    c.add(Sub::<Iref>::new("X1", IrefPins { vdd: &vdd, vss: &vss, en: &en, iout: &ib }));

    // bias mirror: MB1 is the standard load, MB2 copies it into the PMOS diode MB3
    c.add(BiasUnit::new("MB1", MosPins { d: &ib, g: &ib, s: &ms, b: &vss }));
    for unit in 1..=MB2_UNITS {
        c.add(BiasUnit::new(&format!("MB2_{unit}"), MosPins { d: &pb, g: &ib, s: &ms, b: &vss }));
    }
    c.add(PmosUnit::new("MB3", MosPins { d: &pb, g: &pb, s: vdd.net(), b: &vdd }));

    // enable: with the reference off, MB1 and MB2 still pass the leakage of iref's output,
    // which the mirror steps multiply into MP, so EN low holds PB and MP's gate at VDD
    c.add(EnablePmos::new("MEN", MosPins { d: &pb, g: &en, s: vdd.net(), b: &vdd }));
    // with PB at VDD, MB2 would leak its full width at VGS = 0, about 3 uA at ff_125, so both
    // mirror devices share one source switch that EN opens
    c.add(EnableNmos::new("MSW", MosPins { d: &ms, g: &en, s: vss.net(), b: &vss }));

    // core: MN and MP share one current and both amplify RFIN
    for unit in 1..=MN_UNITS {
        c.add(NmosUnit::new(&format!("MN_{unit}"), MosPins { d: &rfout, g: &rfin, s: vss.net(), b: &vss }));
    }
    for unit in 1..=MP_UNITS {
        c.add(PmosUnit::new(&format!("MP_{unit}"), MosPins { d: &rfout, g: &pgate, s: vdd.net(), b: &vdd }));
    }
    c.add(Feedback::new("RF", ResPins { p: &rfout, n: &rfin, b: &vss }));
    // the Metal5 bottom plate, with the larger capacitance to the substrate, goes on the bias side
    c.add(Coupling::new("CC", CapPins { top: &rfin, bottom: &pgate }));

    // RB feeds MB3's gate voltage to MP's gate
    let taps: Vec<Net> = (1..RB_SEGMENTS).map(|i| Net::new(&format!("NB{i}"))).collect();
    for i in 0..RB_SEGMENTS {
        let from = if i == 0 { &pb } else { &taps[i - 1] };
        let to = if i + 1 == RB_SEGMENTS { &pgate } else { &taps[i] };
        c.add(BiasSegment::new(&format!("RB{}", i + 1), ResPins { p: from, n: to, b: &vss }));
    }
    c
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Device;

    #[test]
    fn the_reference_feeds_the_standard_load() {
        let c = circuit();
        match c.device("X1") {
            Some(Device::Inst(i)) => {
                assert_eq!(i.cell.name, "iref");
                let pins: Vec<&str> = i.pins.iter().map(|n| n.name()).collect();
                assert_eq!(pins, ["VDD", "VSS", "EN", "IB"]);
            }
            other => panic!("X1: {other:?}"),
        }
        let mb1 = c.mos("MB1").unwrap();
        assert_eq!((mb1.d.name(), mb1.g.name(), mb1.s.name(), mb1.w_nm, mb1.l_nm), ("IB", "IB", "MS", 2000, 1000));
        for unit in 1..=MB2_UNITS {
            assert_eq!(c.mos(&format!("MB2_{unit}")).unwrap().s.name(), "MS");
        }
    }

    #[test]
    fn both_core_devices_drive_rfout() {
        let c = circuit();
        for unit in 1..=MN_UNITS {
            let mn = c.mos(&format!("MN_{unit}")).unwrap();
            assert_eq!((mn.d.name(), mn.g.name(), mn.s.name()), ("RFOUT", "RFIN", "VSS"));
        }
        for unit in 1..=MP_UNITS {
            let mp = c.mos(&format!("MP_{unit}")).unwrap();
            assert_eq!((mp.d.name(), mp.g.name(), mp.s.name()), ("RFOUT", "PGATE", "VDD"));
        }
        let mb3 = c.mos("MB3").unwrap();
        let mp = c.mos("MP_1").unwrap();
        assert_eq!((mb3.w_nm, mb3.l_nm, mb3.nf), (mp.w_nm, mp.l_nm, mp.nf));
    }

    #[test]
    fn en_low_holds_the_mirror_gate_high() {
        let c = circuit();
        let switch = c.mos("MEN").unwrap();
        assert_eq!((switch.d.name(), switch.g.name(), switch.s.name(), switch.kind), ("PB", "EN", "VDD", crate::netlist::MosKind::Pmos));
        let footer = c.mos("MSW").unwrap();
        assert_eq!((footer.d.name(), footer.g.name(), footer.s.name(), footer.kind), ("MS", "EN", "VSS", crate::netlist::MosKind::Nmos));
    }

    #[test]
    fn feedback_coupling_and_bias_resistor() {
        let c = circuit();
        match c.device("RF") {
            Some(Device::Res(r)) => assert_eq!((r.p.name(), r.n.name()), ("RFOUT", "RFIN")),
            other => panic!("RF: {other:?}"),
        }
        match c.device("CC") {
            Some(Device::Cap(cap)) => assert_eq!((cap.top.name(), cap.bottom.name()), ("RFIN", "PGATE")),
            other => panic!("CC: {other:?}"),
        }
        let mut net = "PB".to_string();
        for i in 1..=RB_SEGMENTS {
            match c.device(&format!("RB{i}")) {
                Some(Device::Res(r)) => {
                    assert_eq!(r.p.name(), net);
                    net = r.n.name().to_string();
                }
                other => panic!("RB{i}: {other:?}"),
            }
        }
        assert_eq!(net, "PGATE");
    }
}
