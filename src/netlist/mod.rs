//! Typed devices and nets. Device sizes are const generics in nm, so an illegal size fails the build.

use std::marker::PhantomData;

use crate::kit;

pub mod spice;

#[derive(Debug, Clone, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Net(String);

impl Net {
    pub fn new(name: &str) -> Net {
        Net(name.to_string())
    }

    pub fn name(&self) -> &str {
        &self.0
    }
}

// wells a bulk net can sit on
#[derive(Debug, Clone, Copy)]
pub struct PSub;
#[derive(Debug, Clone, Copy)]
pub struct NWell;

/// A supply net whose type names the well it biases.
#[derive(Debug, Clone)]
pub struct Rail<W> {
    net: Net,
    well: PhantomData<W>,
}

impl<W> Rail<W> {
    pub fn new(name: &str) -> Rail<W> {
        Rail { net: Net::new(name), well: PhantomData }
    }

    pub fn net(&self) -> &Net {
        &self.net
    }
}

pub struct MosPins<'a, W> {
    pub d: &'a Net,
    pub g: &'a Net,
    pub s: &'a Net,
    pub b: &'a Rail<W>,
}

pub struct ResPins<'a> {
    pub p: &'a Net,
    pub n: &'a Net,
    pub b: &'a Rail<PSub>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum MosKind {
    Nmos,
    Pmos,
}

impl MosKind {
    pub fn model(self) -> &'static str {
        match self {
            MosKind::Nmos => "sg13_lv_nmos",
            MosKind::Pmos => "sg13_lv_pmos",
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Mos {
    pub name: String,
    pub kind: MosKind,
    pub d: Net,
    pub g: Net,
    pub s: Net,
    pub b: Net,
    pub w_nm: u32,
    pub l_nm: u32,
    pub nf: u32,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Res {
    pub name: String,
    pub p: Net,
    pub n: Net,
    pub b: Net,
    pub w_nm: u32,
    pub l_nm: u32,
    pub bends: u32,
}

/// A kit cmim. The top plate (TopMetal1) is written first, as the kit's model and LVS expect.
#[derive(Debug, Clone, PartialEq)]
pub struct Cap {
    pub name: String,
    pub top: Net,
    pub bottom: Net,
    pub w_nm: u32,
    pub l_nm: u32,
}

impl Cap {
    pub fn farad(&self) -> f64 {
        kit::cmim_farad(self.w_nm, self.l_nm)
    }
}

/// An instance of another circuit, whose pins follow that circuit's ports.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: Circuit,
    pub pins: Vec<Net>,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Device {
    Mos(Mos),
    Res(Res),
    Cap(Cap),
    Inst(Instance),
}

impl Device {
    pub fn name(&self) -> &str {
        match self {
            Device::Mos(m) => &m.name,
            Device::Res(r) => &r.name,
            Device::Cap(c) => &c.name,
            Device::Inst(i) => &i.name,
        }
    }

    /// The nets on the device's terminals, bulk and substrate left out.
    pub fn nets(&self) -> Vec<&Net> {
        match self {
            Device::Mos(m) => vec![&m.d, &m.g, &m.s],
            Device::Res(r) => vec![&r.p, &r.n],
            Device::Cap(c) => vec![&c.top, &c.bottom],
            Device::Inst(i) => i.pins.iter().collect(),
        }
    }
}

/// The first rule that an lv transistor of W, L and NF breaks, if any. The same rules
/// fail the build through `check_mos` and are asked at run time by the sizer.
pub const fn mos_fault(w: u32, l: u32, nf: u32) -> Option<&'static str> {
    if w % kit::GRID_NM != 0 {
        return Some("W is off the 5 nm grid");
    }
    if l % kit::GRID_NM != 0 {
        return Some("L is off the 5 nm grid");
    }
    if l < kit::L_MIN_NM {
        return Some("L is under 130 nm");
    }
    if l > kit::L_MAX_NM {
        return Some("L is over 10 um");
    }
    if nf < 1 {
        return Some("NF must be 1 or more");
    }
    if w % nf != 0 {
        return Some("NF does not divide W");
    }
    let finger = w / nf;
    if finger < kit::FINGER_W_MIN_NM {
        return Some("finger width is under 150 nm");
    }
    if finger > kit::FINGER_W_MAX_NM {
        return Some("finger width is over 10 um");
    }
    if finger < kit::FINGER_W_FINE_NM && finger % kit::FINGER_W_FINE_STEP_NM != 0 {
        return Some("a finger under 300 nm must be a multiple of 10 nm");
    }
    if finger % kit::GRID_NM != 0 {
        return Some("finger width is off the 5 nm grid");
    }
    None
}

/// The first rule that an rppd segment of W and L breaks, if any.
pub const fn rppd_fault(w: u32, l: u32) -> Option<&'static str> {
    if w % kit::GRID_NM != 0 {
        return Some("W is off the 5 nm grid");
    }
    if l % kit::GRID_NM != 0 {
        return Some("L is off the 5 nm grid");
    }
    if w < kit::RPPD_W_MIN_NM {
        return Some("rppd W is under 0.5 um");
    }
    if l < kit::RPPD_L_MIN_NM {
        return Some("rppd L is under 0.5 um");
    }
    None
}

/// The first rule that a cmim of W by L breaks, if any.
pub const fn cmim_fault(w: u32, l: u32) -> Option<&'static str> {
    if w % kit::GRID_NM != 0 || l % kit::GRID_NM != 0 {
        return Some("cmim side is off the 5 nm grid");
    }
    if w < kit::CMIM_SIDE_MIN_NM || l < kit::CMIM_SIDE_MIN_NM {
        return Some("cmim side is under 1.14 um (Mim.a)");
    }
    let area = w as u64 * l as u64;
    if area < kit::CMIM_AREA_MIN_NM2 {
        return Some("cmim area is under 1.3 um2 (Mim.f)");
    }
    if area > kit::CMIM_AREA_MAX_NM2 {
        return Some("cmim area is over 5625 um2 (Mim.g)");
    }
    None
}

const fn check_cmim(w: u32, l: u32) {
    if let Some(rule) = cmim_fault(w, l) {
        panic!("{}", rule);
    }
}

const fn check_mos(w: u32, l: u32, nf: u32) {
    if let Some(rule) = mos_fault(w, l, nf) {
        panic!("{}", rule);
    }
}

const fn check_rppd(w: u32, l: u32, _bends: u32) {
    if let Some(rule) = rppd_fault(w, l) {
        panic!("{}", rule);
    }
}

pub struct Nmos<const W: u32, const L: u32, const NF: u32>(Mos);

impl<const W: u32, const L: u32, const NF: u32> Nmos<W, L, NF> {
    const LEGAL: () = check_mos(W, L, NF);

    pub fn new(name: &str, pins: MosPins<'_, PSub>) -> Self {
        let () = Self::LEGAL;
        Nmos(mos(name, MosKind::Nmos, pins.d, pins.g, pins.s, pins.b.net(), W, L, NF))
    }
}

pub struct Pmos<const W: u32, const L: u32, const NF: u32>(Mos);

impl<const W: u32, const L: u32, const NF: u32> Pmos<W, L, NF> {
    const LEGAL: () = check_mos(W, L, NF);

    pub fn new(name: &str, pins: MosPins<'_, NWell>) -> Self {
        let () = Self::LEGAL;
        Pmos(mos(name, MosKind::Pmos, pins.d, pins.g, pins.s, pins.b.net(), W, L, NF))
    }
}

pub struct Rppd<const W: u32, const L: u32, const B: u32>(Res);

impl<const W: u32, const L: u32, const B: u32> Rppd<W, L, B> {
    const LEGAL: () = check_rppd(W, L, B);

    pub fn new(name: &str, pins: ResPins<'_>) -> Self {
        let () = Self::LEGAL;
        Rppd(Res {
            name: name.to_string(),
            p: pins.p.clone(),
            n: pins.n.clone(),
            b: pins.b.net().clone(),
            w_nm: W,
            l_nm: L,
            bends: B,
        })
    }
}

pub struct CapPins<'a> {
    pub top: &'a Net,
    pub bottom: &'a Net,
}

pub struct Cmim<const W: u32, const L: u32>(Cap);

impl<const W: u32, const L: u32> Cmim<W, L> {
    const LEGAL: () = check_cmim(W, L);

    pub fn new(name: &str, pins: CapPins<'_>) -> Self {
        let () = Self::LEGAL;
        Cmim(Cap { name: name.to_string(), top: pins.top.clone(), bottom: pins.bottom.clone(), w_nm: W, l_nm: L })
    }
}

/// A circuit that other circuits can instantiate. Its pins are a struct of typed nets, so a
/// supply on the wrong well or a missing pin fails the build.
pub trait Cell {
    type Pins<'a>;

    fn circuit() -> Circuit;

    /// The pins' nets in the order of the circuit's ports.
    fn order(pins: &Self::Pins<'_>) -> Vec<Net>;
}

pub struct Sub<C: Cell>(Instance, PhantomData<C>);

impl<C: Cell> Sub<C> {
    pub fn new(name: &str, pins: C::Pins<'_>) -> Self {
        let cell = C::circuit();
        let pins = C::order(&pins);
        assert!(name.starts_with('X'), "instance {name} must be named X...");
        assert_eq!(pins.len(), cell.ports.len(), "{name}: {} pins for the {} ports of {}", pins.len(), cell.ports.len(), cell.name);
        Sub(Instance { name: name.to_string(), cell, pins }, PhantomData)
    }
}

#[allow(clippy::too_many_arguments)]
fn mos(name: &str, kind: MosKind, d: &Net, g: &Net, s: &Net, b: &Net, w: u32, l: u32, nf: u32) -> Mos {
    Mos {
        name: name.to_string(),
        kind,
        d: d.clone(),
        g: g.clone(),
        s: s.clone(),
        b: b.clone(),
        w_nm: w,
        l_nm: l,
        nf,
    }
}

impl<const W: u32, const L: u32, const NF: u32> From<Nmos<W, L, NF>> for Device {
    fn from(device: Nmos<W, L, NF>) -> Device {
        Device::Mos(device.0)
    }
}

impl<const W: u32, const L: u32, const NF: u32> From<Pmos<W, L, NF>> for Device {
    fn from(device: Pmos<W, L, NF>) -> Device {
        Device::Mos(device.0)
    }
}

impl<const W: u32, const L: u32, const B: u32> From<Rppd<W, L, B>> for Device {
    fn from(device: Rppd<W, L, B>) -> Device {
        Device::Res(device.0)
    }
}

impl<const W: u32, const L: u32> From<Cmim<W, L>> for Device {
    fn from(device: Cmim<W, L>) -> Device {
        Device::Cap(device.0)
    }
}

impl<C: Cell> From<Sub<C>> for Device {
    fn from(device: Sub<C>) -> Device {
        Device::Inst(device.0)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Circuit {
    pub name: String,
    pub ports: Vec<Net>,
    pub devices: Vec<Device>,
}

impl Circuit {
    pub fn new(name: &str, ports: &[&Net]) -> Circuit {
        Circuit {
            name: name.to_string(),
            ports: ports.iter().map(|&net| net.clone()).collect(),
            devices: Vec::new(),
        }
    }

    /// Adds a device. Device names must be unique within the circuit.
    pub fn add(&mut self, device: impl Into<Device>) {
        let device = device.into();
        assert!(
            self.device(device.name()).is_none(),
            "device {} is already in {}",
            device.name(),
            self.name
        );
        self.devices.push(device);
    }

    pub fn device(&self, name: &str) -> Option<&Device> {
        self.devices.iter().find(|device| device.name() == name)
    }

    /// The transistor called `name`, if there is one.
    pub fn mos(&self, name: &str) -> Option<&Mos> {
        match self.device(name)? {
            Device::Mos(m) => Some(m),
            _ => None,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn run_time_rules_match_each_limit() {
        assert_eq!(mos_fault(1000, 130, 1), None);
        assert_eq!(mos_fault(1000, 125, 1), Some("L is under 130 nm"));
        assert_eq!(mos_fault(1000, 10_005, 1), Some("L is over 10 um"));
        assert_eq!(mos_fault(1003, 1000, 1), Some("W is off the 5 nm grid"));
        assert_eq!(mos_fault(20_000, 1000, 3), Some("NF does not divide W"));
        assert_eq!(mos_fault(145, 1000, 1), Some("finger width is under 150 nm"));
        assert_eq!(mos_fault(10_005, 1000, 1), Some("finger width is over 10 um"));
        assert_eq!(mos_fault(295, 1000, 1), Some("a finger under 300 nm must be a multiple of 10 nm"));
        assert_eq!(mos_fault(290, 1000, 1), None);
        assert_eq!(mos_fault(300, 1000, 1), None);
        assert_eq!(rppd_fault(500, 38_000), None);
        assert_eq!(rppd_fault(495, 38_000), Some("rppd W is under 0.5 um"));
        assert_eq!(rppd_fault(500, 495), Some("rppd L is under 0.5 um"));
        assert_eq!(cmim_fault(36_500, 36_500), None);
        assert_eq!(cmim_fault(1140, 1145), None);
        assert_eq!(cmim_fault(1135, 36_500), Some("cmim side is under 1.14 um (Mim.a)"));
        assert_eq!(cmim_fault(36_500, 1135), Some("cmim side is under 1.14 um (Mim.a)"));
        assert_eq!(cmim_fault(1140, 1140), Some("cmim area is under 1.3 um2 (Mim.f)"));
        assert_eq!(cmim_fault(75_000, 75_000), None);
        assert_eq!(cmim_fault(75_000, 75_005), Some("cmim area is over 5625 um2 (Mim.g)"));
        assert_eq!(cmim_fault(36_502, 36_500), Some("cmim side is off the 5 nm grid"));
    }

    #[test]
    fn a_cmim_keeps_its_plates_in_order() {
        let (top, bottom) = (Net::new("T"), Net::new("B"));
        match Device::from(Cmim::<36_500, 36_500>::new("CC", CapPins { top: &top, bottom: &bottom })) {
            Device::Cap(c) => {
                assert_eq!((c.top.name(), c.bottom.name()), ("T", "B"));
                assert!((c.farad() - 1.998_375e-12).abs() < 1e-18, "{}", c.farad());
            }
            other => panic!("expected a capacitor, got {other:?}"),
        }
    }

    #[test]
    fn legal_devices_keep_their_sizes() {
        let (d, g) = (Net::new("D"), Net::new("G"));
        let vss: Rail<PSub> = Rail::new("VSS");
        let vdd: Rail<NWell> = Rail::new("VDD");
        let n = Nmos::<20_000, 1000, 4>::new("MN2", MosPins { d: &d, g: &g, s: vss.net(), b: &vss });
        let p = Pmos::<150, 10_000, 1>::new("MP", MosPins { d: &d, g: &g, s: vdd.net(), b: &vdd });
        match (Device::from(n), Device::from(p)) {
            (Device::Mos(n), Device::Mos(p)) => {
                assert_eq!((n.w_nm, n.l_nm, n.nf, n.kind), (20_000, 1000, 4, MosKind::Nmos));
                assert_eq!(n.b.name(), "VSS");
                assert_eq!((p.w_nm, p.l_nm, p.kind), (150, 10_000, MosKind::Pmos));
                assert_eq!(p.b.name(), "VDD");
            }
            _ => panic!("expected two transistors"),
        }
    }

    #[test]
    #[should_panic(expected = "already in")]
    fn duplicate_device_names_are_refused() {
        let a = Net::new("A");
        let vss: Rail<PSub> = Rail::new("VSS");
        let mut circuit = Circuit::new("dup", &[&a]);
        circuit.add(Nmos::<1000, 1000, 1>::new("M1", MosPins { d: &a, g: &a, s: &a, b: &vss }));
        circuit.add(Nmos::<1000, 1000, 1>::new("M1", MosPins { d: &a, g: &a, s: &a, b: &vss }));
    }
}
