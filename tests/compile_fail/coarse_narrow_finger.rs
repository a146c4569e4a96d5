use kumbiasizer::netlist::{MosPins, NWell, Net, Pmos, Rail};

fn main() {
    let net = Net::new("A");
    let vdd: Rail<NWell> = Rail::new("VDD");
    // 0.295 um is on the 5 nm grid but not a multiple of 10 nm
    let _ = Pmos::<590, 1000, 2>::new("M1", MosPins { d: &net, g: &net, s: &net, b: &vdd });
}
