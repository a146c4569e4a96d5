use kumbiasizer::netlist::{MosPins, NWell, Net, Nmos, Rail};

fn main() {
    let net = Net::new("A");
    let vdd: Rail<NWell> = Rail::new("VDD");
    let _ = Nmos::<1000, 1000, 1>::new("M1", MosPins { d: &net, g: &net, s: &net, b: &vdd });
}
