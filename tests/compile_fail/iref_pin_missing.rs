use kumbiasizer::blocks::iref::{Iref, IrefPins};
use kumbiasizer::netlist::{NWell, Net, PSub, Rail, Sub};

fn main() {
    let en = Net::new("EN");
    let vdd: Rail<NWell> = Rail::new("VDD");
    let vss: Rail<PSub> = Rail::new("VSS");
    let _ = Sub::<Iref>::new("X1", IrefPins { vdd: &vdd, vss: &vss, en: &en });
}
