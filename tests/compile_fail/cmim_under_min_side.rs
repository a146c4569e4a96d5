use kumbiasizer::netlist::{CapPins, Cmim, Net};

fn main() {
    let (top, bottom) = (Net::new("T"), Net::new("B"));
    let _ = Cmim::<1135, 36_500>::new("C1", CapPins { top: &top, bottom: &bottom });
}
