use kumbiasizer::netlist::{CapPins, Cmim, Net};

fn main() {
    let (top, bottom) = (Net::new("T"), Net::new("B"));
    let _ = Cmim::<75_000, 75_005>::new("C1", CapPins { top: &top, bottom: &bottom });
}
