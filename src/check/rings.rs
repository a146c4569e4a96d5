use std::collections::BTreeSet;

use super::{um, Verdict};
use crate::kit::layers;
use crate::layout::flat::{joined, Layout, Wires};
use crate::layout::geometry::{bounding, subtract, Rect};
use crate::layout::leaves::{self, Tie};
use crate::layout::RingSpec;
use crate::netlist::Circuit;

/// The longest run of ring diffusion allowed between two contacts, or from an end to a contact.
pub const CONTACT_GAP: i32 = 1000;

/// The tap diffusion of one kind: Activ under no gate that is wholly pSD outside NWell (ptap),
/// or wholly in NWell without pSD (ntap).
pub fn taps(layout: &Layout, tie: Tie) -> Vec<Rect> {
    let (psd, nwell, poly) = (layout.on(layers::PSD), layout.on(layers::NWELL), layout.on(layers::GATPOLY));
    layout
        .on(layers::ACTIV)
        .into_iter()
        .filter(|a| !poly.iter().any(|p| p.overlaps(a)))
        .filter(|a| match tie {
            Tie::Substrate => subtract(a, &psd).is_empty() && !nwell.iter().any(|n| n.overlaps(a)),
            Tie::Well => !psd.iter().any(|p| p.overlaps(a)) && subtract(a, &nwell).is_empty(),
        })
        .collect()
}

/// Groups of rectangles that overlap or share an edge, as indices.
pub fn components(rects: &[Rect]) -> Vec<Vec<usize>> {
    let mut group: Vec<usize> = (0..rects.len()).collect();
    fn root(group: &mut [usize], mut i: usize) -> usize {
        while group[i] != i {
            group[i] = group[group[i]];
            i = group[i];
        }
        i
    }
    for i in 0..rects.len() {
        for j in i + 1..rects.len() {
            if joined(&rects[i], &rects[j]) {
                let (a, b) = (root(&mut group, i), root(&mut group, j));
                group[a] = b;
            }
        }
    }
    let mut found: Vec<(usize, Vec<usize>)> = Vec::new();
    for i in 0..rects.len() {
        let r = root(&mut group, i);
        match found.iter_mut().find(|(k, _)| *k == r) {
            Some((_, members)) => members.push(i),
            None => found.push((r, vec![i])),
        }
    }
    found.into_iter().map(|(_, members)| members).collect()
}

/// For each of `targets`, whether `walls` close it in: no path between the walls leads from
/// outside every shape to it. Walls that meet only at a corner close the path.
pub fn enclosed(walls: &[Rect], targets: &[Rect]) -> Vec<bool> {
    let Some(outline) = bounding(walls.iter().chain(targets)) else { return Vec::new() };
    let frame = Rect::new(outline.x0 - 1000, outline.y0 - 1000, outline.x1 + 1000, outline.y1 + 1000);
    let mut xs: Vec<i32> = vec![frame.x0, frame.x1];
    let mut ys: Vec<i32> = vec![frame.y0, frame.y1];
    for r in walls.iter().chain(targets) {
        xs.extend([r.x0, r.x1]);
        ys.extend([r.y0, r.y1]);
    }
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    let (nx, ny) = (xs.len() - 1, ys.len() - 1);
    let centre = |i: usize, j: usize| (f64::from(xs[i] + xs[i + 1]) / 2.0, f64::from(ys[j] + ys[j + 1]) / 2.0);
    let inside = |r: &Rect, (x, y): (f64, f64)| f64::from(r.x0) < x && x < f64::from(r.x1) && f64::from(r.y0) < y && y < f64::from(r.y1);
    let mut wall = vec![false; nx * ny];
    for i in 0..nx {
        for j in 0..ny {
            wall[i * ny + j] = walls.iter().any(|w| inside(w, centre(i, j)));
        }
    }

    // flood from the frame through every cell that no wall covers
    let mut reached = vec![false; nx * ny];
    let mut todo: Vec<(usize, usize)> = Vec::new();
    for i in 0..nx {
        for j in 0..ny {
            if (i == 0 || j == 0 || i == nx - 1 || j == ny - 1) && !wall[i * ny + j] {
                reached[i * ny + j] = true;
                todo.push((i, j));
            }
        }
    }
    while let Some((i, j)) = todo.pop() {
        let mut next = Vec::new();
        if i > 0 {
            next.push((i - 1, j));
        }
        if j > 0 {
            next.push((i, j - 1));
        }
        if i + 1 < nx {
            next.push((i + 1, j));
        }
        if j + 1 < ny {
            next.push((i, j + 1));
        }
        for (a, b) in next {
            if !wall[a * ny + b] && !reached[a * ny + b] {
                reached[a * ny + b] = true;
                todo.push((a, b));
            }
        }
    }
    targets
        .iter()
        .map(|t| !(0..nx).any(|i| (0..ny).any(|j| reached[i * ny + j] && inside(t, centre(i, j)))))
        .collect()
}

/// The longest run of `band` without a contact of `contacts`, along its longer side.
pub fn contact_gap(band: &Rect, contacts: &[Rect]) -> i32 {
    let along_x = band.width() >= band.height();
    let mut spans: Vec<(i32, i32)> = contacts
        .iter()
        .filter(|c| band.x0 <= c.x0 && c.x1 <= band.x1 && band.y0 <= c.y0 && c.y1 <= band.y1)
        .map(|c| if along_x { (c.x0, c.x1) } else { (c.y0, c.y1) })
        .collect();
    spans.sort();
    let (start, end) = if along_x { (band.x0, band.x1) } else { (band.y0, band.y1) };
    let mut gap = 0;
    let mut reached = start;
    for (a, b) in spans {
        gap = gap.max(a - reached);
        reached = reached.max(b);
    }
    gap.max(end - reached)
}

fn kind(tie: Tie) -> &'static str {
    match tie {
        Tie::Substrate => "ptap",
        Tie::Well => "ntap",
    }
}

/// One verdict for each ring of `specs`.
pub fn judge(layout: &Layout, specs: &[RingSpec], circuit: &Circuit) -> Result<Vec<Verdict>, String> {
    let device_leaves: BTreeSet<String> = circuit.devices.iter().filter_map(|d| leaves::leaf_of(d).map(|leaf| leaf.name)).collect();
    let wires = Wires::new(&layout.shapes);
    let (contacts, metal1) = (layout.on(layers::CONT), layout.on(layers::METAL1));
    let mut verdicts = Vec::new();
    for spec in specs {
        let mut mine = BTreeSet::new();
        for name in &spec.devices {
            let device = circuit.device(name).ok_or_else(|| format!("{name} of ring {} is not in {}", spec.name, circuit.name))?;
            if let Some(leaf) = leaves::leaf_of(device) {
                mine.insert(leaf.name);
            }
        }
        let targets: Vec<Rect> = layout.placed.iter().filter(|(leaf, _)| mine.contains(leaf)).map(|(_, r)| *r).collect();
        if targets.is_empty() {
            return Err(format!("none of the devices of group {} is placed in the layout", spec.guards));
        }
        let others: Vec<Rect> = layout
            .placed
            .iter()
            .filter(|(leaf, _)| device_leaves.contains(leaf) && !mine.contains(leaf))
            .map(|(_, r)| *r)
            .collect();
        let rule = format!("guard ring {}", spec.name);
        let what = if spec.guards == "cell" { "the cell".to_string() } else { format!("group {}", spec.guards) };

        // the smallest band of the right diffusion that closes in the group and nothing else
        let taps = taps(layout, spec.tie);
        let mut bands: Vec<Vec<Rect>> = components(&taps).into_iter().map(|c| c.into_iter().map(|i| taps[i]).collect()).collect();
        bands.sort_by_key(|b| {
            let o = bounding(b.iter()).unwrap();
            i64::from(o.width()) * i64::from(o.height())
        });
        let ring = bands.into_iter().find(|band| {
            let all: Vec<Rect> = targets.iter().chain(&others).copied().collect();
            let closed = enclosed(band, &all);
            closed[..targets.len()].iter().all(|c| *c) && !closed[targets.len()..].iter().any(|c| *c)
        });
        let Some(band) = ring else {
            verdicts.push(Verdict {
                rule,
                figure: format!(
                    "the ring of {what} is missing or open: no closed {} band on {} encloses its {} devices alone",
                    kind(spec.tie),
                    spec.net,
                    targets.len()
                ),
                pass: false,
            });
            continue;
        };

        // contacts all along, each under Metal1
        let gap = band.iter().map(|b| contact_gap(b, &contacts)).max().unwrap_or(0);
        let on_band: Vec<Rect> =
            contacts.iter().filter(|c| band.iter().any(|b| b.x0 <= c.x0 && c.x1 <= b.x1 && b.y0 <= c.y0 && c.y1 <= b.y1)).copied().collect();
        let bare = on_band
            .iter()
            .filter(|c| !metal1.iter().any(|m| m.x0 <= c.x0 && c.x1 <= m.x1 && m.y0 <= c.y0 && c.y1 <= m.y1))
            .count();
        let mut faults = Vec::new();
        if gap > CONTACT_GAP {
            faults.push(format!("runs {} um without a contact, over the {} um allowed", um(gap.into()), um(CONTACT_GAP.into())));
        }
        if bare > 0 {
            faults.push(format!("has {bare} contacts under no Metal1"));
        }

        // tied: the band's Metal1 reaches a label of its rail
        let start = wires
            .shapes
            .iter()
            .position(|(l, r)| *l == layers::METAL1 && on_band.iter().any(|c| c.overlaps(r)));
        let labels: Vec<&(String, (i16, i16), i32, i32)> =
            layout.labels.iter().filter(|(_, l, _, _)| l.0 == layers::METAL1.0 || l.0 == layers::METAL2.0).collect();
        if !labels.iter().any(|(text, _, _, _)| *text == spec.net) {
            return Err(format!("the layout has no label of {}, the rail of ring {}", spec.net, spec.name));
        }
        let reached_nets: BTreeSet<&str> = match start {
            None => BTreeSet::new(),
            Some(s) => {
                let seen = wires.reach(s, None);
                labels
                    .iter()
                    .filter(|(_, l, x, y)| wires.shapes.iter().enumerate().any(|(i, (wl, r))| seen[i] && wl.0 == l.0 && wl.1 == 0 && r.contains(*x, *y)))
                    .map(|(text, _, _, _)| text.as_str())
                    .collect()
            }
        };
        if !reached_nets.contains(spec.net.as_str()) {
            let elsewhere: Vec<&str> = reached_nets.iter().copied().collect();
            faults.push(if elsewhere.is_empty() {
                format!("is not tied to {}", spec.net)
            } else {
                format!("is not tied to {}, its Metal1 reaches {}", spec.net, elsewhere.join(", "))
            });
        }
        let figure = format!(
            "{} band of {} boxes round {what}, {} contacts at most {} um apart, ",
            kind(spec.tie),
            band.len(),
            on_band.len(),
            um(gap.into())
        );
        verdicts.push(if faults.is_empty() {
            Verdict { rule, figure: format!("{figure}tied to {}", spec.net), pass: true }
        } else {
            Verdict { rule, figure: format!("{figure}but the ring of {what} {}", faults.join(" and ")), pass: false }
        });
    }
    Ok(verdicts)
}

#[cfg(test)]
mod tests {
    use super::*;

    // a square band of four boxes, 500 wide, round (0, 0) to (10000, 10000)
    fn band(gap: bool) -> Vec<Rect> {
        let mut b = vec![
            Rect::new(-1000, 10_500, 11_000, 11_000),
            Rect::new(-1000, -1000, 11_000, -500),
            Rect::new(-1000, -1000, -500, 11_000),
            Rect::new(10_500, -1000, 11_000, 11_000),
        ];
        if gap {
            b[3] = Rect::new(10_500, -1000, 11_000, 4000);
            b.push(Rect::new(10_500, 4200, 11_000, 11_000));
        }
        b
    }

    #[test]
    fn a_closed_band_encloses_and_a_gap_opens_it() {
        let inside = Rect::new(1000, 1000, 2000, 2000);
        let outside = Rect::new(20_000, 0, 21_000, 1000);
        assert_eq!(enclosed(&band(false), &[inside, outside]), [true, false]);
        assert_eq!(enclosed(&band(true), &[inside, outside]), [false, false]);
        assert_eq!(components(&band(false)).len(), 1);
        // the open band is still one piece, joined through its top and bottom
        assert_eq!(components(&band(true)).len(), 1);
        assert_eq!(components(&[Rect::new(0, 0, 10, 10), Rect::new(10, 10, 20, 20), Rect::new(10, 0, 20, 5)]).len(), 2);
    }

    #[test]
    fn the_longest_run_without_a_contact_is_measured_from_either_end() {
        let b = Rect::new(0, 0, 5000, 400);
        let c = |x: i32| Rect::new(x, 120, x + 160, 280);
        assert_eq!(contact_gap(&b, &[c(100), c(440), c(4000)]), 4000 - 600);
        assert_eq!(contact_gap(&b, &[c(4000), c(100), c(440)]), 4000 - 600);
        assert_eq!(contact_gap(&b, &[]), 5000);
        assert_eq!(contact_gap(&b, &[c(0), c(4840)]), 4840 - 160);
        let upright = Rect::new(0, 0, 400, 3000);
        assert_eq!(contact_gap(&upright, &[Rect::new(120, 2000, 280, 2160)]), 2000);
    }
}
