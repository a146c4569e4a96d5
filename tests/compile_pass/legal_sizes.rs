use kumbiasizer::blocks::iref::{Iref, IrefPins};
use kumbiasizer::netlist::{CapPins, Cmim, MosPins, Net, Nmos, NWell, PSub, Pmos, Rail, ResPins, Rppd, Sub};

fn main() {
    let net = Net::new("A");
    let vss: Rail<PSub> = Rail::new("VSS");
    let vdd: Rail<NWell> = Rail::new("VDD");
    let _ = Nmos::<150, 130, 1>::new("M1", MosPins { d: &net, g: &net, s: &net, b: &vss });
    let _ = Nmos::<580, 10_000, 2>::new("M2", MosPins { d: &net, g: &net, s: &net, b: &vss });
    let _ = Pmos::<8000, 1000, 2>::new("M3", MosPins { d: &net, g: &net, s: &net, b: &vdd });
    let _ = Rppd::<500, 36_000, 0>::new("R1", ResPins { p: &net, n: &net, b: &vss });
    let _ = Cmim::<1140, 1145>::new("C1", CapPins { top: &net, bottom: &net });
    let _ = Cmim::<75_000, 75_000>::new("C2", CapPins { top: &net, bottom: &net });
    let _ = Sub::<Iref>::new("X1", IrefPins { vdd: &vdd, vss: &vss, en: &net, iout: &net });
}
