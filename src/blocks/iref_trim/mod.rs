//! The reference with a six-bit trim of its output mirror.

pub mod recipe;
pub mod sizes;

use crate::blocks::iref::add_loop;
use crate::blocks::iref::sizes::{EnableNmos, EnablePmos};
use crate::netlist::{Circuit, MosPins, NWell, Net, PSub, Rail};
use sizes::*;

pub const BITS: usize = 6;

/// The drain net of binary group `bit`, the gate net of its switch and the trim port.
pub fn group_nets(bit: usize) -> (Net, Net, Net) {
    (Net::new(&format!("TG{bit}")), Net::new(&format!("TB{bit}")), Net::new(&format!("TRIM{bit}")))
}

pub fn circuit() -> Circuit {
    let vdd: Rail<NWell> = Rail::new("VDD");
    let vss: Rail<PSub> = Rail::new("VSS");
    let (en, iout) = (Net::new("EN"), Net::new("IOUT"));
    let trims: Vec<Net> = (0..BITS).map(|bit| group_nets(bit).2).collect();
    let mut ports = vec![vdd.net(), vss.net(), &en, &iout];
    ports.extend(trims.iter());
    let mut c = Circuit::new("iref_trim", &ports);

    add_loop(&mut c, &vdd, &vss, &en, |c, pg, nd| {
        let mut units = |name: &str, count: usize, drain: &Net| {
            for unit in 1..=count {
                c.add(TrimUnit::new(&format!("{name}_{unit}"), MosPins { d: drain, g: pg, s: vdd.net(), b: &vdd }));
            }
        };

        // mirror input and its copy into ND
        units("MP1", K, pg);
        units("MP2", K, nd);

        // fixed output group and the six binary groups
        units("MP3", N0, &iout);
        for bit in 0..BITS {
            let (drain, _, _) = group_nets(bit);
            units(&format!("MT{bit}"), 1 << bit, &drain);
        }
    });

    // switches, each gated by the inverse of its trim bit
    for bit in 0..BITS {
        let (drain, gate, trim) = group_nets(bit);
        let (name, pins) = (format!("MSW{bit}"), MosPins { d: &iout, g: &gate, s: &drain, b: &vdd });
        match bit {
            0 => c.add(Switch0::new(&name, pins)),
            1 => c.add(Switch1::new(&name, pins)),
            2 => c.add(Switch2::new(&name, pins)),
            3 => c.add(Switch3::new(&name, pins)),
            4 => c.add(Switch4::new(&name, pins)),
            _ => c.add(Switch5::new(&name, pins)),
        }
        c.add(EnablePmos::new(&format!("MIP{bit}"), MosPins { d: &gate, g: &trim, s: vdd.net(), b: &vdd }));
        c.add(EnableNmos::new(&format!("MIN{bit}"), MosPins { d: &gate, g: &trim, s: vss.net(), b: &vss }));
    }
    c
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Device;

    fn drains_on(c: &Circuit, net: &str, prefix: &str) -> usize {
        c.devices
            .iter()
            .filter(|d| matches!(d, Device::Mos(m) if m.d.name() == net && m.name.starts_with(prefix)))
            .count()
    }

    #[test]
    fn groups_are_binary_and_reach_iout_through_their_switch() {
        let c = circuit();
        for bit in 0..BITS {
            let net = format!("TG{bit}");
            assert_eq!(drains_on(&c, &net, &format!("MT{bit}_")), 1 << bit, "{net}");
            let switch = c.mos(&format!("MSW{bit}")).unwrap();
            assert_eq!((switch.s.name(), switch.d.name(), switch.g.name()), (net.as_str(), "IOUT", format!("TB{bit}").as_str()));
            let (up, down) = (c.mos(&format!("MIP{bit}")).unwrap(), c.mos(&format!("MIN{bit}")).unwrap());
            assert_eq!((up.g.name(), up.d.name(), down.g.name(), down.d.name()), (format!("TRIM{bit}").as_str(), format!("TB{bit}").as_str(), format!("TRIM{bit}").as_str(), format!("TB{bit}").as_str()));
        }
        assert_eq!(drains_on(&c, "IOUT", "MP3_"), N0);
    }

    #[test]
    fn every_unit_is_the_same_device_on_pg() {
        let c = circuit();
        let units: Vec<_> = c
            .devices
            .iter()
            .filter_map(|d| match d {
                Device::Mos(m) if ["MP1_", "MP2_", "MP3_", "MT"].iter().any(|p| m.name.starts_with(p)) => Some(m),
                _ => None,
            })
            .collect();
        assert_eq!(units.len(), 2 * K + N0 + 63);
        for unit in &units {
            assert_eq!((unit.g.name(), unit.s.name()), ("PG", "VDD"), "{}", unit.name);
            assert_eq!((unit.w_nm, unit.l_nm, unit.nf), (units[0].w_nm, units[0].l_nm, units[0].nf), "{}", unit.name);
        }
        assert_eq!(drains_on(&c, "PG", "MP1_"), K);
        assert_eq!(drains_on(&c, "ND", "MP2_"), K);
    }

    #[test]
    fn ports_follow_iref_then_the_trim_bits() {
        let names: Vec<String> = circuit().ports.iter().map(|n| n.name().to_string()).collect();
        assert_eq!(names, ["VDD", "VSS", "EN", "IOUT", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5"]);
    }
}
