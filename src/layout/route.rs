use std::collections::BTreeMap;

use super::geometry::{bounding, snap, Rect};
use super::item::{Item, Shape, Side, CHANNEL_LEAST, CLEARANCE, PAD_HEIGHT, PAD_LEAST, STUB_MOST, TRACK_END, TRACK_PITCH, TRACK_WIDTH, VIA};
use crate::kit::layers::{self, M1_SPACE, M2_SPACE};

const TRACK_LEAST: i32 = 600;
const SPINE_WIDTH: i32 = 300;
const SPINE_PITCH: i32 = 560;
const SPINE_GAP: i32 = 1200;

// Metal3 straps: two Via2 side by side on each track, 0.22 um apart, and wide metal's 0.24 um
// spacing kept with a margin
const STRAP_WIDTH: i32 = 1000;
const STRAP_VIA_OFFSET: i32 = (VIA + 220) / 2;
const STRAP_PITCH: i32 = 10_000;
const STRAP_CLEAR: i32 = 600;
const STRAP_TRIES: i32 = 4;

// a pin of a wide net that is wider than a stub, such as a MIM pad or an rppd head, keeps up
// to this width and reaches its track through a row of Via1 (0.22 um apart, 0.05 um inside
// the Metal1 pad), because one Via1 is 9 Ohm
const WIDE_STUB_MOST: i32 = 2000;
const VIA1_SPACE: i32 = 220;
const VIA1_ENCLOSURE: i32 = 50;

/// The centres of the Via1 row that a stub `width` wide holds, centred on `x`.
fn via_row(x: i32, width: i32) -> Vec<i32> {
    let cuts = ((width - 2 * VIA1_ENCLOSURE + VIA1_SPACE) / (VIA + VIA1_SPACE)).max(1);
    (0..cuts).map(|k| x + (2 * k - (cuts - 1)) * (VIA + VIA1_SPACE) / 2).collect()
}

/// One Metal2 track: a net's run through one channel.
#[derive(Debug, Clone, PartialEq)]
pub struct Track {
    pub net: String,
    pub y: i32,
    pub rect: Rect,
    /// where the pins' stubs meet the track, the spine's joint left out
    pub pins: Vec<i32>,
}

type Run = (String, i32, Vec<i32>);

fn run_of(net: &str, y: i32, runs: &mut Vec<Run>) -> usize {
    match runs.iter().position(|(n, at, _)| n == net && *at == y) {
        Some(index) => index,
        None => {
            runs.push((net.to_string(), y, Vec::new()));
            runs.len() - 1
        }
    }
}

#[derive(Debug, Default)]
pub struct Routing {
    pub shapes: Vec<Shape>,
    pub tracks: Vec<Track>,
}

/// The nets that a channel carries: those wired up from the row below it and those wired
/// down from the row above it. Each group keeps its own tracks, so that no stub from
/// below meets one from above. A net in `wide` takes two track pitches and a track as wide
/// as both.
#[derive(Debug, Default, Clone)]
pub struct Channel {
    pub from_below: Vec<String>,
    pub from_above: Vec<String>,
    pub wide: Vec<String>,
}

impl Channel {
    fn pitches(&self, net: &str) -> i32 {
        if self.wide.iter().any(|w| w == net) { 2 } else { 1 }
    }

    // the centre of `net`'s track, `CLEARANCE` plus the pitches of the nets before it from `edge`
    fn offset(&self, group: &[String], net: &str) -> Option<i32> {
        let index = group.iter().position(|n| n == net)?;
        let before: i32 = group[..index].iter().map(|n| self.pitches(n)).sum();
        Some(CLEARANCE + before * TRACK_PITCH + (self.pitches(net) - 1) * TRACK_PITCH / 2)
    }

    /// The track of `net` among the nets wired down into the channel, whose top is at `top`.
    pub fn above(&self, net: &str, top: i32) -> Option<i32> {
        self.offset(&self.from_above, net).map(|offset| top - offset)
    }

    /// The track of `net` among the nets wired up into the channel, whose bottom is at `bottom`.
    pub fn below(&self, net: &str, bottom: i32) -> Option<i32> {
        self.offset(&self.from_below, net).map(|offset| bottom + offset)
    }

    pub fn height(&self) -> i32 {
        let pitches: i32 = self.from_below.iter().chain(&self.from_above).map(|n| self.pitches(n)).sum();
        if pitches == 0 {
            return CHANNEL_LEAST;
        }
        (2 * CLEARANCE + (pitches - 1) * TRACK_PITCH).max(CHANNEL_LEAST)
    }
}

fn nets_by_position(items: &[Item], side: Side) -> Vec<String> {
    let mut first: BTreeMap<String, i32> = BTreeMap::new();
    for pin in items.iter().flat_map(|item| &item.pins).filter(|pin| pin.side == side) {
        let x = pin.rect.x0;
        first.entry(pin.net.clone()).and_modify(|known| *known = (*known).min(x)).or_insert(x);
    }
    let mut nets: Vec<(i32, String)> = first.into_iter().map(|(net, x)| (x, net)).collect();
    nets.sort();
    nets.into_iter().map(|(_, net)| net).collect()
}

/// Channels of rows listed top to bottom: one above the first row, one between each pair
/// and one below the last. The nets in `wide` get wide tracks.
pub fn channels(rows: &[Vec<Item>], wide: &[&str]) -> Vec<Channel> {
    (0..=rows.len())
        .map(|i| Channel {
            from_above: if i > 0 { nets_by_position(&rows[i - 1], Side::Down) } else { Vec::new() },
            from_below: rows.get(i).map(|row| nets_by_position(row, Side::Up)).unwrap_or_default(),
            wide: wide.iter().map(|net| net.to_string()).collect(),
        })
        .collect()
}

/// Wires every pin of `rows` to its track, and joins the tracks of a net that has more
/// than one by a Metal1 spine left of the rows. `spans` holds each channel's (bottom, top).
pub fn route(rows: &[Vec<Item>], channels: &[Channel], spans: &[(i32, i32)], left: i32) -> Result<Routing, String> {
    let mut routing = Routing::default();
    if let Some(pin) = rows.iter().flatten().flat_map(|item| item.pins.iter().map(move |pin| (item, pin))).find(|(_, pin)| pin.via) {
        return Err(format!("{}: pin {} leaves by a via, which only a ring crossing wires", pin.0.name, pin.1.net));
    }
    let mut runs: Vec<Run> = Vec::new();

    // channel tracks in order from the top of the cell down
    for (index, channel) in channels.iter().enumerate() {
        let (bottom, top) = spans[index];
        for net in &channel.from_above {
            run_of(net, channel.above(net, top).expect("a net of the channel"), &mut runs);
        }
        for net in channel.from_below.iter().rev() {
            run_of(net, channel.below(net, bottom).expect("a net of the channel"), &mut runs);
        }
    }

    // stubs, pads and vias
    for (r, row) in rows.iter().enumerate() {
        for pin in row.iter().flat_map(|item| &item.pins) {
            let (y, channel) = match pin.side {
                Side::Up => (channels[r].below(&pin.net, spans[r].0).expect("every up pin has a track"), &channels[r]),
                Side::Down => (channels[r + 1].above(&pin.net, spans[r + 1].1).expect("every down pin has a track"), &channels[r + 1]),
            };
            let wide = channel.pitches(&pin.net) == 2;
            let width = pin.rect.width().min(if wide { WIDE_STUB_MOST } else { STUB_MOST });
            let x = pin.rect.centre_x();
            let x0 = snap(x - width / 2);
            let stub = match pin.side {
                Side::Up => Rect::new(x0, pin.rect.y0, x0 + width, y + PAD_HEIGHT / 2),
                Side::Down => Rect::new(x0, y - PAD_HEIGHT / 2, x0 + width, pin.rect.y1),
            };
            let net = Some(pin.net.as_str());
            routing.shapes.push(Shape::new(layers::METAL1, stub, net));
            routing.shapes.push(Shape::new(layers::METAL1, Rect::centred(x, y, width.max(PAD_LEAST), PAD_HEIGHT), net));
            let cuts = if wide { via_row(x, width) } else { vec![x] };
            for cut in &cuts {
                routing.shapes.push(Shape::new(layers::VIA1, Rect::centred(*cut, y, VIA, VIA), None));
            }
            let index = run_of(&pin.net, y, &mut runs);
            runs[index].2.push(x);
            // the track reaches past the outer cuts
            for end in [cuts[0], cuts[cuts.len() - 1]].into_iter().filter(|end| *end != x) {
                runs[index].2.push(end);
            }
        }
    }

    // spines for nets on more than one track
    let pins: Vec<Vec<i32>> = runs.iter().map(|(_, _, xs)| xs.clone()).collect();
    let mut spines: Vec<String> = Vec::new();
    for (net, _, _) in &runs {
        if !spines.contains(net) && runs.iter().filter(|(n, _, _)| n == net).count() > 1 {
            spines.push(net.clone());
        }
    }
    for (k, net) in spines.iter().enumerate() {
        let x = left - SPINE_GAP - k as i32 * SPINE_PITCH;
        let ys: Vec<i32> = runs.iter().filter(|(n, _, _)| n == net).map(|(_, y, _)| *y).collect();
        let (low, high) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
        let spine = Rect::new(x - SPINE_WIDTH / 2, low - PAD_HEIGHT / 2, x + SPINE_WIDTH / 2, high + PAD_HEIGHT / 2);
        routing.shapes.push(Shape::new(layers::METAL1, spine, Some(net)));
        for (n, y, xs) in runs.iter_mut() {
            if n == net {
                routing.shapes.push(Shape::new(layers::VIA1, Rect::centred(x, *y, VIA, VIA), None));
                xs.push(x);
            }
        }
    }

    // the tracks themselves
    for ((net, y, xs), pins) in runs.into_iter().zip(pins) {
        if xs.is_empty() {
            continue;
        }
        let (low, high) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
        let x1 = (high + TRACK_END).max(low - TRACK_END + TRACK_LEAST);
        let half = if channels.iter().any(|c| c.pitches(&net) == 2) { (TRACK_PITCH + TRACK_WIDTH) / 2 } else { TRACK_WIDTH / 2 };
        let rect = Rect::new(low - TRACK_END, y - half, x1, y + half);
        routing.shapes.push(Shape::new(layers::METAL2, rect, Some(&net)));
        routing.tracks.push(Track { net, y, rect, pins });
    }
    Ok(routing)
}

/// Joins the Metal2 tracks of `net` by Metal3 straps wherever two of them overlap and no
/// track of the net between them already spans that stretch: first at the pins of the track
/// that has fewer, then one every STRAP_PITCH, so that the net's current crosses the rows
/// where it flows instead of along the tracks to the spine. A strap moves along by a track
/// pitch, up to STRAP_TRIES times, where it would come nearer than STRAP_CLEAR to Metal3 of
/// another net in `taken`; the straps drawn are added to `taken`. Returns how many were drawn.
pub fn strap(routing: &mut Routing, net: &str, taken: &mut Vec<(String, Rect)>) -> usize {
    let mut tracks: Vec<Track> = routing.tracks.iter().filter(|t| t.net == net).cloned().collect();
    tracks.sort_by_key(|t| t.y);
    let mut count = 0;
    for i in 0..tracks.len() {
        for j in i + 1..tracks.len() {
            let (low, high) = (&tracks[i], &tracks[j]);
            let mut open = vec![(low.rect.x0.max(high.rect.x0), low.rect.x1.min(high.rect.x1))];
            for between in &tracks[i + 1..j] {
                open = open.into_iter().flat_map(|(a, b)| [(a, b.min(between.rect.x0)), (a.max(between.rect.x1), b)]).filter(|(a, b)| a < b).collect();
            }
            for (start, end) in open {
                count += strap_between(routing, net, low, high, (start, end), taken);
            }
        }
    }
    count
}

fn strap_between(routing: &mut Routing, net: &str, low: &Track, high: &Track, (start, end): (i32, i32), taken: &mut Vec<(String, Rect)>) -> usize {
    let from = start + STRAP_WIDTH / 2 + TRACK_END;
    let to = end - STRAP_WIDTH / 2 - TRACK_END;
    if from > to {
        return 0;
    }
    let mut count = 0;
    let fewer = if low.pins.len() <= high.pins.len() { &low.pins } else { &high.pins };
    let mut wanted: Vec<i32> = fewer.iter().map(|x| (*x).clamp(from, to)).collect();
    wanted.extend((0..).map(|k| from + k * STRAP_PITCH).take_while(|x| *x <= to));
    let mut drawn: Vec<i32> = Vec::new();
    for x in wanted {
        if drawn.iter().any(|d| (d - x).abs() < STRAP_PITCH) {
            continue;
        }
        let at = |x: i32| Rect::new(x - STRAP_WIDTH / 2, low.y - PAD_HEIGHT / 2, x + STRAP_WIDTH / 2, high.y + PAD_HEIGHT / 2);
        let clear = |x: i32| taken.iter().all(|(n, t)| n == net || t.gap(&at(x)) >= STRAP_CLEAR);
        let Some(x) = (0..=STRAP_TRIES)
            .flat_map(|k| [x + k * TRACK_PITCH, x - k * TRACK_PITCH])
            .find(|x| (from..=to).contains(x) && clear(*x))
        else {
            continue;
        };
        let strap = at(x);
        routing.shapes.push(Shape::new(layers::METAL3, strap, Some(net)));
        for y in [low.y, high.y] {
            for dx in [-STRAP_VIA_OFFSET, STRAP_VIA_OFFSET] {
                routing.shapes.push(Shape::new(layers::VIA2, Rect::centred(x + dx, y, VIA, VIA), None));
            }
        }
        taken.push((net.to_string(), strap));
        drawn.push(x);
        count += 1;
    }
    count
}

/// Leads every Metal2 track of `net` left to `x` and drops a Via1 there, onto a ring's side.
/// Returns how many tracks were led.
pub fn lead_left(routing: &mut Routing, net: &str, x: i32) -> usize {
    let mut count = 0;
    for track in routing.tracks.iter_mut().filter(|t| t.net == net) {
        let old = track.rect;
        track.rect.x0 = track.rect.x0.min(x - TRACK_END);
        for shape in routing.shapes.iter_mut().filter(|s| s.layer == layers::METAL2 && s.rect == old) {
            shape.rect = track.rect;
        }
        routing.shapes.push(Shape::new(layers::VIA1, Rect::centred(x, track.y, VIA, VIA), None));
        count += 1;
    }
    count
}

/// The first pair of shapes of different nets on one layer that sit closer than that
/// layer's spacing, or that touch.
pub fn spacing_fault(shapes: &[Shape]) -> Option<String> {
    for (layer, space, name) in [(layers::METAL1, M1_SPACE, "Metal1"), (layers::METAL2, M2_SPACE, "Metal2")] {
        let on: Vec<&Shape> = shapes.iter().filter(|s| s.layer == layer && s.net.is_some()).collect();
        for (i, a) in on.iter().enumerate() {
            for b in &on[i + 1..] {
                if a.net != b.net && a.rect.gap(&b.rect) < space {
                    let at = bounding(&[a.rect, b.rect]).unwrap();
                    return Some(format!(
                        "{name} of {} and {} are {} nm apart near ({:.3}, {:.3}) um",
                        a.net.as_deref().unwrap_or_default(),
                        b.net.as_deref().unwrap_or_default(),
                        a.rect.gap(&b.rect),
                        at.x0 as f64 / 1000.0,
                        at.y0 as f64 / 1000.0
                    ));
                }
            }
        }
    }
    None
}

#[cfg(test)]
mod tests {
    #[test]
    fn a_wide_stub_holds_a_row_of_vias_inside_its_pad() {
        assert_eq!(via_row(0, 300), vec![0]);
        // 1 um holds two cuts and 2 um five, each at least 50 nm inside the pad
        assert_eq!(via_row(0, 1000), vec![-205, 205]);
        let five = via_row(1000, 2000);
        assert_eq!(five, vec![180, 590, 1000, 1410, 1820]);
        assert!(five[0] - VIA / 2 >= VIA1_ENCLOSURE && five[4] + VIA / 2 <= 2000 - VIA1_ENCLOSURE);
        // just under the width of two cuts stays at one
        assert_eq!(via_row(0, 2 * VIA + VIA1_SPACE + 2 * VIA1_ENCLOSURE - 5).len(), 1);
        assert_eq!(via_row(0, 2 * VIA + VIA1_SPACE + 2 * VIA1_ENCLOSURE).len(), 2);
    }

    use super::*;

    fn metal1(net: &str, rect: Rect) -> Shape {
        Shape::new(layers::METAL1, rect, Some(net))
    }

    #[test]
    fn spacing_is_judged_just_past_the_limit_in_either_order() {
        let a = metal1("A", Rect::new(0, 0, 160, 1000));
        let at_limit = metal1("B", Rect::new(160 + M1_SPACE, 0, 500, 1000));
        let inside = metal1("B", Rect::new(160 + M1_SPACE - 5, 0, 500, 1000));
        assert_eq!(spacing_fault(&[a.clone(), at_limit.clone()]), None);
        assert_eq!(spacing_fault(&[at_limit, a.clone()]), None);
        for shapes in [[a.clone(), inside.clone()], [inside, a.clone()]] {
            let fault = spacing_fault(&shapes).unwrap();
            assert!(fault.contains("Metal1") && fault.contains("175 nm"), "{fault}");
        }
        let same_net = metal1("A", Rect::new(100, 0, 500, 1000));
        assert_eq!(spacing_fault(&[a, same_net]), None);
    }

    #[test]
    fn metal2_has_its_own_spacing() {
        let a = Shape::new(layers::METAL2, Rect::new(0, 0, 1000, 300), Some("A"));
        let b = Shape::new(layers::METAL2, Rect::new(0, 300 + M2_SPACE - 5, 1000, 800), Some("B"));
        assert!(spacing_fault(&[a.clone(), b.clone()]).unwrap().contains("Metal2"));
        let c = Shape::new(layers::METAL2, Rect::new(0, 300 + M2_SPACE, 1000, 800), Some("B"));
        assert_eq!(spacing_fault(&[c, a]), None);
    }

    fn track(net: &str, y: i32, x0: i32, x1: i32) -> Track {
        Track { net: net.to_string(), y, rect: Rect::new(x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2), pins: Vec::new() }
    }

    fn straps_of(routing: &Routing) -> Vec<Rect> {
        routing.shapes.iter().filter(|s| s.layer == layers::METAL3).map(|s| s.rect).collect()
    }

    #[test]
    fn straps_join_neighbouring_tracks_where_they_overlap_in_either_order() {
        let (low, high) = (track("A", 0, 0, 40_000), track("A", 20_000, 5000, 60_000));
        for tracks in [vec![low.clone(), high.clone()], vec![high.clone(), low.clone()]] {
            let mut routing = Routing { shapes: Vec::new(), tracks: [tracks, vec![track("B", 10_000, 0, 60_000)]].concat() };
            assert_eq!(strap(&mut routing, "A", &mut Vec::new()), 4);
            let straps = straps_of(&routing);
            let first = 5000 + STRAP_WIDTH / 2 + TRACK_END;
            let xs: Vec<i32> = straps.iter().map(|r| r.centre_x()).collect();
            assert_eq!(xs, [first, first + STRAP_PITCH, first + 2 * STRAP_PITCH, first + 3 * STRAP_PITCH]);
            assert!(straps.iter().all(|r| r.y0 == -PAD_HEIGHT / 2 && r.y1 == 20_000 + PAD_HEIGHT / 2));
            // two Via2 on each track under every strap
            assert_eq!(routing.shapes.iter().filter(|s| s.layer == layers::VIA2).count(), 16);
        }
        let mut apart = Routing { shapes: Vec::new(), tracks: vec![track("A", 0, 0, 4000), track("A", 5000, 9000, 20_000)] };
        assert_eq!(strap(&mut apart, "A", &mut Vec::new()), 0);
    }

    #[test]
    fn tracks_two_channels_apart_are_strapped_where_no_track_between_spans() {
        // the middle track covers the first 10 um only, so the outer two meet over the rest
        let tracks = vec![track("A", 0, 0, 50_000), track("A", 10_000, 0, 10_000), track("A", 20_000, 0, 50_000)];
        for order in [tracks.clone(), tracks.iter().rev().cloned().collect()] {
            let mut routing = Routing { shapes: Vec::new(), tracks: order };
            strap(&mut routing, "A", &mut Vec::new());
            let straps = straps_of(&routing);
            let outer: Vec<i32> = straps.iter().filter(|r| r.y0 < 0 && r.y1 > 20_000).map(|r| r.centre_x()).collect();
            let first = 10_000 + STRAP_WIDTH / 2 + TRACK_END;
            assert_eq!(outer, [first, first + STRAP_PITCH, first + 2 * STRAP_PITCH, first + 3 * STRAP_PITCH]);
            assert!(straps.iter().filter(|r| r.y1 < 20_000 || r.y0 > 0).all(|r| r.x1 <= 10_000), "{straps:?}");
        }
        // a middle track as long as both leaves nothing between the outer two
        let mut full = Routing { shapes: Vec::new(), tracks: vec![track("A", 0, 0, 50_000), track("A", 10_000, 0, 50_000), track("A", 20_000, 0, 50_000)] };
        strap(&mut full, "A", &mut Vec::new());
        assert!(straps_of(&full).iter().all(|r| r.height() < 20_000));
    }

    #[test]
    fn a_strap_keeps_its_clearance_from_metal3_already_drawn() {
        let tracks = vec![track("A", 0, 0, 3000), track("A", 20_000, 0, 3000)];
        let x = STRAP_WIDTH / 2 + TRACK_END;
        for (gap, drawn) in [(STRAP_CLEAR, 1), (STRAP_CLEAR - 5, 0)] {
            let mut taken = vec![("B".to_string(), Rect::new(x + STRAP_WIDTH / 2 + gap, 0, x + STRAP_WIDTH / 2 + gap + 300, 20_000))];
            let mut routing = Routing { shapes: Vec::new(), tracks: tracks.clone() };
            assert_eq!(strap(&mut routing, "A", &mut taken), drawn, "{gap}");
            assert_eq!(taken.len(), 1 + drawn);
        }
        // Metal3 of the strap's own net is no obstacle
        let mut own = vec![("A".to_string(), Rect::new(x + STRAP_WIDTH / 2, 0, x + STRAP_WIDTH / 2 + 300, 20_000))];
        assert_eq!(strap(&mut Routing { shapes: Vec::new(), tracks: tracks.clone() }, "A", &mut own), 1);
    }

    #[test]
    fn straps_go_first_where_the_shorter_track_has_its_pins() {
        let mut busy = track("A", 0, 0, 100_000);
        busy.pins = (0..50).map(|k| 1000 + k * 2000).collect();
        let mut short = track("A", 20_000, 0, 30_000);
        short.pins = vec![17_000, 29_800];
        let mut routing = Routing { shapes: Vec::new(), tracks: vec![busy, short] };
        assert_eq!(strap(&mut routing, "A", &mut Vec::new()), 3);
        let xs: Vec<i32> = straps_of(&routing).iter().map(|r| r.centre_x()).collect();
        // the pin at 29.8 um lies past the overlap and is drawn at its end; the fill keeps the pitch
        let end = 30_000 - STRAP_WIDTH / 2 - TRACK_END;
        assert_eq!(xs, [17_000, end, STRAP_WIDTH / 2 + TRACK_END]);
    }

    #[test]
    fn channel_height_grows_with_both_groups() {
        let empty = Channel::default();
        assert_eq!(empty.height(), CHANNEL_LEAST);
        let nets = |n: usize| (0..n).map(|i| format!("N{i}")).collect::<Vec<_>>();
        let below = Channel { from_below: nets(5), from_above: nets(2), wide: Vec::new() };
        let above = Channel { from_below: nets(2), from_above: nets(5), wide: Vec::new() };
        assert_eq!(below.height(), 2 * CLEARANCE + 6 * TRACK_PITCH);
        assert_eq!(below.height(), above.height());
        // a wide net takes two pitches, and its centre lies between them
        let wide = Channel { wide: vec!["N3".to_string()], ..below.clone() };
        assert_eq!(wide.height(), 2 * CLEARANCE + 7 * TRACK_PITCH);
        assert_eq!(wide.below("N2", 0), Some(CLEARANCE + 2 * TRACK_PITCH));
        assert_eq!(wide.below("N3", 0), Some(CLEARANCE + 3 * TRACK_PITCH + TRACK_PITCH / 2));
        assert_eq!(wide.below("N4", 0), Some(CLEARANCE + 5 * TRACK_PITCH));
        let top = Channel { from_below: Vec::new(), ..wide.clone() };
        assert_eq!(top.above("N1", 10_000), Some(10_000 - CLEARANCE - TRACK_PITCH));
        let wide_above = Channel { from_above: nets(5), ..top };
        assert_eq!(wide_above.above("N3", 10_000), Some(10_000 - CLEARANCE - 3 * TRACK_PITCH - TRACK_PITCH / 2));
        assert_eq!(wide.below("N9", 0), None);
    }
}
