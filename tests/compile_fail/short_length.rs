use kumbiasizer::netlist::{MosPins, Net, Nmos, PSub, Rail};

fn main() {
    let net = Net::new("A");
    let vss: Rail<PSub> = Rail::new("VSS");
    let _ = Nmos::<1000, 125, 1>::new("M1", MosPins { d: &net, g: &net, s: &net, b: &vss });
}
