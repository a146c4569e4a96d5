use kumbiasizer::blocks::iref::{Iref, IrefPins};
use kumbiasizer::netlist::{Net, PSub, Rail, Sub};

fn main() {
    let (en, iout) = (Net::new("EN"), Net::new("IB"));
    let vss: Rail<PSub> = Rail::new("VSS");
    let _ = Sub::<Iref>::new("X1", IrefPins { vdd: &vss, vss: &vss, en: &en, iout: &iout });
}
