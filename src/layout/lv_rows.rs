// Rows of thin-oxide MOSFETs

use super::canvas::Canvas;
use super::geometry::{snap_down, snap_up, Nm, Rect, Transform};
use super::mos;
use super::parts::{heads, view};
use super::pcells::{DeviceView, Views};
use super::rules;
use crate::circuit::{Cell, Instance};
use crate::devices::{Device, MosKind};
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

// Spacings and widths
const RAIL: Nm = 1_000;
const TIE: Nm = 700;
const TIE_INSET: Nm = 300;
const TIE_TO_ACTIV: Nm = 800;
const GAP: Nm = 600;
const SLOT_GAP: Nm = 300;
const PAD: Nm = rules::VIA_PAD;
const PITCH: Nm = PAD + rules::METAL_SPACE;
const TRACK_PITCH: Nm = 600;
const CHANNEL_GAP: Nm = 300;
const PASSES: usize = 40;

/// Widest row that one tier holds; a wider cell without resistors is split over tiers stacked one above the other.
const TIER_WIDTH: Nm = 40_000;

/// Space from a tier's supply rail to the substrate rail of the tier above, which keeps its well clear of that tie.
const TIER_GAP: Nm = 1_200;

/// Pitch of the columns that join tiers, wide because they run the height of the cell side by side.
const COLUMN_PITCH: Nm = 3 * TRACK_PITCH;

/// Balance of the split: no row of a tier may grow past this share of its even part, in percent.
const TIER_SLACK: Nm = 120;

/// Where the rail nets that have tracks drop to their rails, left of both rows.
const DROP_X: Nm = -(SLOT_GAP + PAD / 2);

/// Centre of the band's first track, under the substrate rail.
const BAND_TOP: Nm = -(GAP + PAD / 2);

/// Length of a via pad that stands alone on Metal2 or Metal3, long enough for the minimum area (Mn.d).
const LONG_PAD: Nm = 500;
const TRACK_MIN: Nm = LONG_PAD;
const _: () = assert!(PAD * LONG_PAD >= 144_000 && TRACK_PITCH - PAD >= rules::METAL_WIDE_SPACE);

/// The NMOS row at the bottom, its gate bars up, or the PMOS row at the top, its gate bars down.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Row {
    Nmos,
    Pmos,
}

/// A terminal that rises to its net's track: a source or drain strip, or the gate pad.
#[derive(Debug, Clone)]
struct Riser {
    net: usize,
    x: Nm,
    strip: Option<Rect>,
}

/// One device with everything drawn about it worked out in its own coordinates, its channel side at y = 0 and below.
#[derive(Debug, Clone)]
struct Slot<'a> {
    instance: &'a Instance,
    view: &'a DeviceView,
    row: Row,
    pad_x: Nm,
    passing: &'static str,
    low: Nm,
    high: Nm,
    risers: Vec<Riser>,
    rails: Vec<Rect>,
    depth: Nm,
    reach: Nm,
}

impl Slot<'_> {
    fn width(&self) -> Nm {
        self.high - self.low
    }

    /// Where a point of the device lands along x in a slot that starts at `start`.
    fn x_at(&self, start: Nm, mirror: bool, x: Nm) -> Nm {
        if mirror {
            start + self.high - x
        } else {
            start + x - self.low
        }
    }

    fn transform(&self, start: Nm, mirror: bool, y: Nm) -> Result<Transform> {
        let dx = if mirror { start + self.high } else { start - self.low };
        Ok(match (self.row, mirror) {
            (Row::Nmos, false) => Transform::new(dx, y, true)?.turned(2),
            (Row::Nmos, true) => Transform::new(dx, y, false)?.turned(2),
            (Row::Pmos, mirror) => Transform::new(dx, y, mirror)?,
        })
    }
}

/// The order of both rows, each device with its mirror flag.
type Order = [Vec<(usize, bool)>; 2];

/// An rppd turned on its side for the band under the substrate rail, with its outline and heads in the turned coordinates.
#[derive(Debug, Clone)]
struct Resistor<'a> {
    instance: &'a Instance,
    view: &'a DeviceView,
    outline: Rect,
    heads: [(Rect, usize); 2],
}

/// How a net of the band's channel reaches the rest of the cell: a Metal4 column up to its main track, or a column to a rail.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Join {
    Track(Nm),
    Rail(Row, Nm),
}

/// Net names by number, the rail of each row, the devices as slots and resistors, and how each net of the band joins the rows.
struct Plan<'a> {
    nets: Vec<String>,
    rails: [Option<usize>; 2],
    slots: Vec<Slot<'a>>,
    resistors: Vec<Resistor<'a>>,
    joins: Vec<(usize, Join)>,
}

fn row_index(row: Row) -> usize {
    match row {
        Row::Nmos => 0,
        Row::Pmos => 1,
    }
}

/// Check that every device is a thin-oxide MOSFET or an rppd, that each row has one bulk net and every rppd its body on the substrate's,
/// and work out each slot, each resistor and how the band's nets join the rows.
fn plan<'a>(cell: &'a Cell, views: &'a Views) -> Result<Plan<'a>> {
    if let Some(subcell) = cell.subcells.first() {
        bail!("{} places {} ({}), and rows of MOSFETs hold devices only", cell.name, subcell.name, subcell.cell);
    }
    if cell.instances.is_empty() {
        bail!("{} holds no devices", cell.name);
    }
    let mut rows = Vec::new();
    let mut bodies = Vec::new();
    for instance in &cell.instances {
        match instance.device {
            Device::Mos(mos) if mos.kind() == MosKind::LvNmos => rows.push((instance, Row::Nmos)),
            Device::Mos(mos) if mos.kind() == MosKind::LvPmos => rows.push((instance, Row::Pmos)),
            Device::Res(_) => bodies.push(instance),
            device => bail!("{} ({}) can't be drawn in rows, which hold sg13_lv_nmos, sg13_lv_pmos and rppd only", instance.name, device.model()),
        }
    }

    // Number the nets and find each row's bulk
    let mut nets: Vec<String> = Vec::new();
    let mut rails: [Option<(usize, &str)>; 2] = [None, None];
    for (instance, row) in &rows {
        let bulk = number(&mut nets, &instance.nets[3]);
        match rails[row_index(*row)] {
            Some((known, first)) if known != bulk => bail!("{} has its bulk on {}, but {first} ties the bulk of its row to {}", instance.name, instance.nets[3], nets[known]),
            Some(_) => {}
            None => rails[row_index(*row)] = Some((bulk, &instance.name)),
        }
    }

    // Put every rppd body on the substrate, which the NMOS bulk or else the first body names
    for instance in &bodies {
        let body = number(&mut nets, &instance.nets[2]);
        match rails[0] {
            Some((known, first)) if known != body => bail!("{} has its body on {}, but {first} ties the substrate to {}", instance.name, instance.nets[2], nets[known]),
            Some(_) => {}
            None => rails[0] = Some((body, &instance.name)),
        }
    }
    let rails = rails.map(|rail| rail.map(|(net, _)| net));
    if let [Some(nmos), Some(pmos)] = rails {
        if nmos == pmos {
            bail!("the NMOS and PMOS bulks share {}, which would tie the well to the substrate", nets[nmos]);
        }
    }

    let mut slots = Vec::new();
    for (instance, row) in &rows {
        let device = view(views, instance)?;
        slots.push(slot(instance, device, *row, rails[row_index(*row)], &mut nets)?);
    }
    let mut resistors = Vec::new();
    for instance in bodies {
        resistors.push(resistor(instance, view(views, instance)?, &mut nets)?);
    }
    let joins = joins(&resistors, &slots, rails);
    Ok(Plan { nets, rails, slots, resistors, joins })
}

/// Turn an rppd on its side, its heads to the left and right, and number the nets of its heads.
fn resistor<'a>(instance: &'a Instance, view: &'a DeviceView, nets: &mut Vec<String>) -> Result<Resistor<'a>> {
    let (low, high) = heads(view)?;
    let turn = Transform::new(0, 0, false)?.turned(1);
    let heads = [(low, &instance.nets[0]), (high, &instance.nets[1])].map(|(head, net)| (head.transformed(&turn), number(nets, net)));
    for (head, _) in &heads {
        if head.width() < PAD || head.height() < PAD {
            bail!("{} ({}): a head of {} x {} nm holds no via pad", instance.name, view.name, head.width(), head.height());
        }
    }
    Ok(Resistor { instance, view, outline: view.bbox.transformed(&turn), heads })
}

/// Give each net of the band a way to the rows: the substrate drops to its rail, the well's net climbs to its rail in a column
/// of its own, and a net that the rows also use climbs to its main track; any other net stays in the band.
fn joins(resistors: &[Resistor], slots: &[Slot], rails: [Option<usize>; 2]) -> Vec<(usize, Join)> {
    let mut joins: Vec<(usize, Join)> = Vec::new();
    let mut column = DROP_X;
    for (_, net) in resistors.iter().flat_map(|resistor| resistor.heads) {
        if joins.iter().any(|(known, _)| *known == net) {
            continue;
        }
        let rises = slots.iter().any(|slot| slot.risers.iter().any(|riser| riser.net == net));
        if Some(net) == rails[0] {
            joins.push((net, Join::Rail(Row::Nmos, DROP_X)));
        } else if Some(net) == rails[1] {
            column -= PITCH;
            joins.push((net, Join::Rail(Row::Pmos, column)));
        } else if rises {
            column -= PITCH;
            joins.push((net, Join::Track(column)));
        }
    }
    joins
}

fn number(nets: &mut Vec<String>, net: &str) -> usize {
    match nets.iter().position(|known| known == net) {
        Some(index) => index,
        None => {
            nets.push(net.to_string());
            nets.len() - 1
        }
    }
}

/// Work out where the gate pad goes and which strips rise to the channel, and check that their via pads keep apart.
fn slot<'a>(instance: &'a Instance, view: &'a DeviceView, row: Row, rail: Option<usize>, nets: &mut Vec<String>) -> Result<Slot<'a>> {
    let gates = view.span("g")?;
    let mut strips: Vec<(Rect, usize, &'static str)> = Vec::new();
    for (terminal, net) in [("s", &instance.nets[2]), ("d", &instance.nets[0])] {
        for shape in view.shapes(terminal) {
            strips.push((shape.rect, number(nets, net), terminal));
        }
    }
    strips.sort_by_key(|(rect, _, _)| rect.x0);
    if strips.len() < 2 {
        bail!("{} ({}): a source and a drain strip are needed", instance.name, view.name);
    }

    // Put the gate pad over a strip that runs to the rail, where the channel side is free, or else past the last strip
    let on_rail = |net: usize| Some(net) == rail;
    let clear = |rect: &Rect| rect.y0 - gates.y0 >= rules::METAL1_SPACE;
    let (pad_x, passing) = match strips.iter().find(|(rect, net, _)| on_rail(*net) && clear(rect)) {
        Some((rect, _, terminal)) => (rect.centre_x(), if *terminal == "s" { "d" } else { "s" }),
        None => (strips.iter().map(|(rect, _, _)| rect.centre_x()).max().unwrap_or_default() + PITCH, "s"),
    };
    let mut risers = vec![Riser { net: number(nets, &instance.nets[1]), x: pad_x, strip: None }];
    let mut rails = Vec::new();
    for (rect, net, _) in &strips {
        if on_rail(*net) {
            rails.push(*rect);
        } else {
            risers.push(Riser { net: *net, x: rect.centre_x(), strip: Some(*rect) });
        }
    }
    let mut xs: Vec<Nm> = risers.iter().map(|riser| riser.x).collect();
    xs.sort();
    if let Some(pair) = xs.windows(2).find(|pair| pair[1] - pair[0] < PITCH) {
        bail!("{} ({}): terminals at x = {} and {} nm lie too close for two via pads", instance.name, view.name, pair[0], pair[1]);
    }

    // Take in the outline, the gate bar and every pad
    let bar_low = gates.x0.min(pad_x - PAD / 2);
    let bar_high = gates.x1.max(pad_x + PAD / 2);
    let low = xs.iter().map(|x| x - PAD / 2).fold(view.bbox.x0.min(bar_low), Nm::min);
    let high = xs.iter().map(|x| x + PAD / 2).fold(view.bbox.x1.max(bar_high), Nm::max);
    let activ = view.span("s")?.union(&view.span("d")?);
    if activ.y0 < 0 {
        bail!("{} ({}): the Activ starts below y = 0", instance.name, view.name);
    }
    let depth = (mos::BAR - gates.y0).max(-view.bbox.y0);
    let reach = strips.iter().map(|(rect, _, _)| rect.y1).max().unwrap_or_default();
    Ok(Slot { instance, view, row, pad_x, passing, low, high, risers, rails, depth, reach })
}

/// Centre of a strip's via pad, near its channel end.
fn pad_centre(strip: &Rect) -> Nm {
    strip.y0 + snap_down((PAD / 2).min(strip.height() / 2))
}

/// Span of each net's track from the risers' places, the columns of the nets that other tiers share and the rail drops where a rail net has risers.
fn spans(plan: &Plan, order: &Order, columns: &[(usize, Nm)]) -> Vec<Option<(Nm, Nm)>> {
    let mut found: Vec<Option<(Nm, Nm)>> = vec![None; plan.nets.len()];
    let reach = |found: &mut Vec<Option<(Nm, Nm)>>, net: usize, x: Nm| {
        let span = found[net].get_or_insert((x, x));
        *span = (span.0.min(x), span.1.max(x));
    };
    for row in order {
        let mut start = 0;
        for (index, mirror) in row {
            let slot = &plan.slots[*index];
            for riser in &slot.risers {
                reach(&mut found, riser.net, slot.x_at(start, *mirror, riser.x));
            }
            start += slot.width() + SLOT_GAP;
        }
    }
    for (net, join) in &plan.joins {
        if let Join::Track(x) = join {
            reach(&mut found, *net, *x);
        }
    }
    for (net, x) in columns {
        if found[*net].is_some() {
            reach(&mut found, *net, *x);
        }
    }
    let dropped: Vec<usize> = plan.rails.iter().flatten().copied().filter(|rail| found[*rail].is_some()).collect();
    for rail in dropped {
        reach(&mut found, rail, DROP_X);
    }
    widen(found)
}

/// Tracks from the centres of the pads that they join, each long enough for the minimum area.
fn widen(found: Vec<Option<(Nm, Nm)>>) -> Vec<Option<(Nm, Nm)>> {
    found.into_iter().map(|span| span.map(|(low, high)| (low - PAD / 2, (high + PAD / 2).max(low - PAD / 2 + TRACK_MIN)))).collect()
}

/// A resistor as placed in the band: its lane and the left edge of its outline.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
struct Lying {
    lane: usize,
    x: Nm,
}

/// Centre x of each head's via pad for a resistor whose outline starts at `x`.
fn head_xs(resistor: &Resistor, x: Nm) -> [Nm; 2] {
    resistor.heads.map(|(head, _)| x - resistor.outline.x0 + head.centre_x())
}

/// Pack the resistors, longest first, into lanes no wider than `width`, each head a pad pitch along x from every other head,
/// because the Metal2 risers of a lower lane pass the heads of the lanes above.
fn pack(resistors: &[Resistor], width: Nm) -> Vec<Lying> {
    let mut order: Vec<usize> = (0..resistors.len()).collect();
    order.sort_by_key(|index| (-resistors[*index].outline.width(), *index));
    let mut ends: Vec<Nm> = Vec::new();
    let mut taken: Vec<Nm> = Vec::new();
    let mut placed = vec![Lying { lane: 0, x: 0 }; resistors.len()];
    for index in order {
        let resistor = &resistors[index];
        for lane in 0..=ends.len() {
            let mut x = ends.get(lane).map_or(0, |end| end + GAP);
            while let Some(clash) = head_xs(resistor, x).into_iter().find_map(|head| taken.iter().find(|other| (head - **other).abs() < PITCH).map(|other| other + PITCH - head)) {
                x += snap_up(clash);
            }
            if lane < ends.len() && x + resistor.outline.width() > width {
                continue;
            }
            if lane == ends.len() {
                ends.push(0);
            }
            ends[lane] = x + resistor.outline.width();
            taken.extend(head_xs(resistor, x));
            placed[index] = Lying { lane, x };
            break;
        }
    }
    placed
}

/// Span of each net's track in the band's channel, from its heads and its join.
fn band_spans(plan: &Plan, lying: &[Lying]) -> Vec<Option<(Nm, Nm)>> {
    let mut found: Vec<Option<(Nm, Nm)>> = vec![None; plan.nets.len()];
    let mut reach = |net: usize, x: Nm| {
        let span = found[net].get_or_insert((x, x));
        *span = (span.0.min(x), span.1.max(x));
    };
    for (resistor, placed) in plan.resistors.iter().zip(lying) {
        for ((_, net), x) in resistor.heads.iter().zip(head_xs(resistor, placed.x)) {
            reach(*net, x);
        }
    }
    for (net, join) in &plan.joins {
        let (Join::Track(x) | Join::Rail(_, x)) = join;
        reach(*net, *x);
    }
    widen(found)
}

/// Put each span on the lowest track that it fits beside the spans already there.
fn assign_tracks(spans: &[Option<(Nm, Nm)>]) -> Vec<Option<usize>> {
    let mut order: Vec<(usize, (Nm, Nm))> = spans.iter().enumerate().filter_map(|(net, span)| span.map(|span| (net, span))).collect();
    order.sort_by_key(|(net, (low, _))| (*low, *net));
    let mut ends: Vec<Nm> = Vec::new();
    let mut tracks = vec![None; spans.len()];
    for (net, (low, high)) in order {
        let track = ends.iter().position(|end| *end + rules::METAL_WIDE_SPACE <= low).unwrap_or(ends.len());
        if track == ends.len() {
            ends.push(high);
        } else {
            ends[track] = high;
        }
        tracks[net] = Some(track);
    }
    tracks
}

/// Tracks needed first, then the length of wire.
fn cost(plan: &Plan, order: &Order, columns: &[(usize, Nm)]) -> (usize, Nm) {
    let spans = spans(plan, order, columns);
    let tracks = assign_tracks(&spans).into_iter().flatten().max().map_or(0, |last| last + 1);
    (tracks, spans.iter().flatten().map(|(low, high)| high - low).sum())
}

/// Improve the netlist order of the given devices by mirrors, swaps and moves within each row until none helps.
fn arrange(plan: &Plan, members: &[usize], columns: &[(usize, Nm)]) -> Order {
    let mut order: Order = [Vec::new(), Vec::new()];
    for index in members {
        order[row_index(plan.slots[*index].row)].push((*index, false));
    }
    let mut best = cost(plan, &order, columns);
    let mut keep = |trial: Order, order: &mut Order| {
        let found = cost(plan, &trial, columns);
        if found < best {
            best = found;
            *order = trial;
            return true;
        }
        false
    };
    for _ in 0..PASSES {
        let mut improved = false;
        for row in 0..2 {
            let count = order[row].len();
            for index in 0..count {
                let mut trial = order.clone();
                trial[row][index].1 ^= true;
                improved |= keep(trial, &mut order);
            }
            for first in 0..count {
                for second in 0..count {
                    if first == second {
                        continue;
                    }
                    let mut trial = order.clone();
                    trial[row].swap(first, second);
                    improved |= keep(trial, &mut order);
                    let mut trial = order.clone();
                    let moved = trial[row].remove(first);
                    trial[row].insert(second, moved);
                    improved |= keep(trial, &mut order);
                }
            }
        }
        if !improved {
            break;
        }
    }
    order
}

/// Width of each row of devices in an order.
fn row_widths(plan: &Plan, order: &Order) -> [Nm; 2] {
    [0, 1].map(|row| order[row].iter().map(|(index, _)| plan.slots[*index].width() + SLOT_GAP).sum::<Nm>())
}

/// The devices of each tier in order, bottom tier first, and the Metal4 column left of the rows for each net that more than one tier uses.
struct Tiers {
    orders: Vec<Order>,
    columns: Vec<(usize, Nm)>,
}

/// Nets that cross between tiers, counted once for each tier past the first that a net reaches.
fn crossings(plan: &Plan, tier_of: &[usize], count: usize) -> usize {
    let mut reached = vec![vec![false; count]; plan.nets.len()];
    for (slot, tier) in plan.slots.iter().zip(tier_of) {
        for riser in &slot.risers {
            reached[riser.net][*tier] = true;
        }
    }
    reached.iter().map(|tiers| tiers.iter().filter(|reached| **reached).count().saturating_sub(1)).sum()
}

/// Arrange the devices in one row pair, or, when that is wider than a tier and there are no resistors, cut it into tiers,
/// move devices between tiers while that leaves fewer nets crossing, and arrange each tier with a column for every net that crosses.
fn tiers(plan: &Plan) -> Tiers {
    let all: Vec<usize> = (0..plan.slots.len()).collect();
    let whole = arrange(plan, &all, &[]);
    let widths = row_widths(plan, &whole);
    let width = widths[0].max(widths[1]);
    let count = if plan.resistors.is_empty() { ((width + TIER_WIDTH - 1) / TIER_WIDTH).max(1) as usize } else { 1 };
    if count == 1 {
        return Tiers { orders: vec![whole], columns: Vec::new() };
    }

    // Cut each row of the whole arrangement into even parts
    let mut tier_of = vec![0; plan.slots.len()];
    for (row, length) in whole.iter().zip(widths) {
        let mut start = 0;
        for (index, _) in row {
            let slot_width = plan.slots[*index].width() + SLOT_GAP;
            tier_of[*index] = (((start + slot_width / 2) * count as Nm) / length.max(1)).min(count as Nm - 1) as usize;
            start += slot_width;
        }
    }

    // Move single devices, then swap pairs of a row, while fewer nets cross and every row stays within its share
    let limit = widths.map(|length| length * TIER_SLACK / (100 * count as Nm));
    let fits = |tier_of: &[usize]| {
        (0..count).all(|tier| {
            [Row::Nmos, Row::Pmos].iter().all(|row| {
                let used: Nm = plan.slots.iter().zip(tier_of).filter(|(slot, placed)| slot.row == *row && **placed == tier).map(|(slot, _)| slot.width() + SLOT_GAP).sum();
                used <= limit[row_index(*row)]
            })
        })
    };
    let mut best = crossings(plan, &tier_of, count);
    for _ in 0..PASSES {
        let mut improved = false;
        for index in 0..tier_of.len() {
            for tier in 0..count {
                let mut trial = tier_of.clone();
                trial[index] = tier;
                let found = crossings(plan, &trial, count);
                if found < best && fits(&trial) {
                    (best, tier_of, improved) = (found, trial, true);
                }
            }
        }
        for first in 0..tier_of.len() {
            for second in first + 1..tier_of.len() {
                if tier_of[first] == tier_of[second] || plan.slots[first].row != plan.slots[second].row {
                    continue;
                }
                let mut trial = tier_of.clone();
                trial.swap(first, second);
                let found = crossings(plan, &trial, count);
                if found < best && fits(&trial) {
                    (best, tier_of, improved) = (found, trial, true);
                }
            }
        }
        if !improved {
            break;
        }
    }

    // Give each crossing net a column left of the rail drops, then arrange each tier
    let mut reached = vec![std::collections::BTreeSet::new(); plan.nets.len()];
    for (slot, tier) in plan.slots.iter().zip(&tier_of) {
        for riser in &slot.risers {
            reached[riser.net].insert(*tier);
        }
    }
    let crossing = (0..plan.nets.len()).filter(|net| reached[*net].len() > 1);
    let columns: Vec<(usize, Nm)> = crossing.enumerate().map(|(place, net)| (net, DROP_X - (place as Nm + 1) * COLUMN_PITCH)).collect();
    let orders: Vec<Order> = (0..count).map(|tier| arrange(plan, &(0..tier_of.len()).filter(|index| tier_of[*index] == tier).collect::<Vec<usize>>(), &columns)).collect();
    Tiers { orders, columns }
}

/// Renumber the tracks so that those whose nets rise mostly from the NMOS row lie nearest it, which shortens the risers.
fn stack(plan: &Plan, order: &Order, tracks: Vec<Option<usize>>) -> Vec<Option<usize>> {
    let count = tracks.iter().flatten().max().map_or(0, |last| last + 1);
    let mut lean = vec![0_i64; plan.nets.len()];
    for (row, side) in order.iter().zip([-1, 1]) {
        for (index, _) in row {
            for riser in &plan.slots[*index].risers {
                lean[riser.net] += side;
            }
        }
    }
    for (rail, side) in plan.rails.iter().zip([-1, 1]) {
        if let Some(net) = rail {
            lean[*net] += side;
        }
    }
    let mut score = vec![0_i64; count];
    for (net, track) in tracks.iter().enumerate() {
        if let Some(track) = track {
            score[*track] += lean[net];
        }
    }
    let mut ranked: Vec<usize> = (0..count).collect();
    ranked.sort_by_key(|track| (score[*track], *track));
    let mut place = vec![0; count];
    for (at, track) in ranked.into_iter().enumerate() {
        place[track] = at;
    }
    tracks.into_iter().map(|track| track.map(|track| place[track])).collect()
}

/// Via pads at one point from Metal1 up to `top`, the lone pads between stretched away from the channel for their area.
fn via_stack(canvas: &mut Canvas, x: Nm, y: Nm, top: u8, away: Nm) -> Result<()> {
    canvas.metal(1, Rect::centred(x, y, PAD, PAD)?)?;
    for level in 1..top {
        canvas.rect(rules::via_above(level)?, Rect::centred(x, y, rules::VIA_SIZE, rules::VIA_SIZE)?);
        if level > 1 {
            let edge = y - away * PAD / 2;
            canvas.metal(level, Rect::new(x - PAD / 2, edge, x + PAD / 2, edge + away * LONG_PAD)?)?;
        }
    }
    Ok(())
}

/// Run a riser at (x, y) to its track: Metal2 up from the NMOS row, Metal4 down from the PMOS row.
fn rise(canvas: &mut Canvas, row: Row, x: Nm, y: Nm, track: Nm) -> Result<()> {
    let (level, away) = match row {
        Row::Nmos => (2, -1),
        Row::Pmos => (4, 1),
    };
    via_stack(canvas, x, y, level, away)?;
    canvas.metal(level, Rect::new(x - PAD / 2, y.min(track) - PAD / 2, x + PAD / 2, y.max(track) + PAD / 2)?)?;
    let via = rules::via_above(level.min(3))?;
    canvas.rect(via, Rect::centred(x, track, rules::VIA_SIZE, rules::VIA_SIZE)?);
    Ok(())
}

/// Draw the NMOS in a row over the substrate tie and its rail, the PMOS in a row in one well under the well tie and its rail,
/// and join every gate, source and drain that does not sit on its row's rail through a channel of Metal3 tracks between them.
/// Any rppd lies on its side in a band under the substrate rail, its heads raised to a second channel that joins the first in Metal4.
pub fn draw(cell: &Cell, views: &Views) -> Result<Canvas> {
    Ok(layout(cell, views)?.0)
}

/// A tier as drawn: the height of each net's track, its rails and its wells.
struct Drawn {
    tracks: Vec<Option<Nm>>,
    floor: Nm,
    tie_y: Nm,
    supply_y: Nm,
    wells: Vec<Rect>,
}

/// Draw one tier with its substrate rail centred at `floor`: both rows, their risers and rail strips, the tracks and the rail drops.
fn draw_tier<'a>(plan: &Plan<'a>, order: &Order, columns: &[(usize, Nm)], floor: Nm, canvas: &mut Canvas, instances: &mut Vec<&'a Instance>, spots: &mut BTreeMap<String, (u8, Rect)>) -> Result<Drawn> {
    let spans = spans(plan, order, columns);
    let tracks = stack(plan, order, assign_tracks(&spans));
    let count = tracks.iter().flatten().max().map_or(1, |last| last + 1) as Nm;

    // Stack the rows and the channel from the bottom
    let of_row = |row: Row| order[row_index(row)].iter().map(|(index, _)| &plan.slots[*index]);
    let n_reach = of_row(Row::Nmos).map(|slot| slot.reach).max().unwrap_or_default();
    let n_depth = of_row(Row::Nmos).map(|slot| slot.depth).max().unwrap_or_default();
    let p_depth = of_row(Row::Pmos).map(|slot| slot.depth).max().unwrap_or_default();
    let p_reach = of_row(Row::Pmos).map(|slot| slot.reach).max().unwrap_or_default();
    let n_edge = floor - RAIL / 2 + snap_up(RAIL + GAP + n_reach);
    let first_track = n_edge + n_depth + CHANNEL_GAP + PAD / 2;
    let track_y = |net: usize| -> Result<Nm> { Ok(first_track + tracks[net].ok_or_else(|| anyhow!("{} has no track", plan.nets[net]))? as Nm * TRACK_PITCH) };
    let p_edge = first_track + (count - 1) * TRACK_PITCH + PAD / 2 + CHANNEL_GAP + p_depth;
    let tie_y = p_edge + p_reach + TIE_TO_ACTIV;
    let supply_y = tie_y + TIE / 2;

    // Place each row and run its risers to the channel and its rail strips to the rail
    let mut wells: Vec<Rect> = Vec::new();
    for (row_order, row) in order.iter().zip([Row::Nmos, Row::Pmos]) {
        let (edge, rail_y) = if row == Row::Nmos { (n_edge, floor) } else { (p_edge, supply_y) };
        let mut start = 0;
        for (index, mirror) in row_order {
            let slot = &plan.slots[*index];
            let at = slot.transform(start, *mirror, edge)?;
            let placed = mos::place(canvas, slot.view, at, slot.passing, slot.pad_x)?;
            instances.push(slot.instance);
            for riser in &slot.risers {
                let (x, y) = match riser.strip {
                    Some(strip) => at.apply(strip.centre_x(), pad_centre(&strip)),
                    None => (placed.pad.centre_x(), placed.pad.centre_y()),
                };
                rise(canvas, row, x, y, track_y(riser.net)?)?;
            }
            for strip in &slot.rails {
                let strip = strip.transformed(&at);
                canvas.metal(1, Rect::new(strip.x0, strip.y0.min(rail_y), strip.x1, strip.y1.max(rail_y))?)?;
            }
            if row == Row::Pmos {
                wells.push(placed.outline);
            }
            start += slot.width() + SLOT_GAP;
        }
    }

    // Lay the tracks and drop the rail nets that have risers to their rails
    for (net, span) in spans.iter().enumerate() {
        let Some((low, high)) = span else { continue };
        let y = track_y(net)?;
        let track = Rect::new(*low, y - PAD / 2, *high, y + PAD / 2)?;
        canvas.metal(3, track)?;
        spots.insert(plan.nets[net].clone(), (3, track));
    }
    for (rail, row) in plan.rails.iter().zip([Row::Nmos, Row::Pmos]) {
        let Some(net) = rail else { continue };
        if spans[*net].is_some() {
            let rail_y = if row == Row::Nmos { floor } else { supply_y };
            rise(canvas, row, DROP_X, rail_y, track_y(*net)?)?;
        }
    }
    let tracks = (0..plan.nets.len()).map(|net| tracks[net].map(|_| track_y(net)).transpose()).collect::<Result<Vec<_>>>()?;
    Ok(Drawn { tracks, floor, tie_y, supply_y, wells })
}

/// The drawn cell and the instance of each placed device, in the order placed.
fn layout<'a>(cell: &'a Cell, views: &'a Views) -> Result<(Canvas, Vec<&'a Instance>)> {
    let plan = plan(cell, views)?;
    let tiers = tiers(&plan);
    let mut canvas = Canvas::new(&cell.name);
    let mut instances = Vec::new();
    let mut spots: BTreeMap<String, (u8, Rect)> = BTreeMap::new();

    // Draw the tiers from the bottom, each on a substrate rail of its own
    let mut drawn: Vec<Drawn> = Vec::new();
    let mut floor = RAIL / 2;
    for order in &tiers.orders {
        let tier = draw_tier(&plan, order, &tiers.columns, floor, &mut canvas, &mut instances, &mut spots)?;
        floor = tier.supply_y + RAIL + TIER_GAP;
        drawn.push(tier);
    }
    let track_y = |net: usize| -> Result<Nm> { drawn[0].tracks[net].ok_or_else(|| anyhow!("{} has no track", plan.nets[net])) };
    let supply_y = drawn[0].supply_y;

    // Join the tracks of each net that crosses between tiers with a Metal4 column
    for (net, x) in &tiers.columns {
        let heights: Vec<Nm> = drawn.iter().filter_map(|tier| tier.tracks[*net]).collect();
        let (low, high) = (heights.iter().min().copied().unwrap_or_default(), heights.iter().max().copied().unwrap_or_default());
        if heights.len() < 2 {
            bail!("{} was given a column but reaches {} tier(s)", plan.nets[*net], heights.len());
        }
        canvas.metal(4, Rect::new(x - PAD / 2, low - PAD / 2, x + PAD / 2, high + PAD / 2)?)?;
        for y in heights {
            canvas.rect(rules::via_above(3)?, Rect::centred(*x, y, rules::VIA_SIZE, rules::VIA_SIZE)?);
        }
    }

    // Lay the resistors in lanes under the band's channel and raise their heads to it
    if !plan.resistors.is_empty() {
        let rows_width = [Row::Nmos, Row::Pmos].map(|row| plan.slots.iter().filter(|slot| slot.row == row).map(|slot| slot.width() + SLOT_GAP).sum::<Nm>() - SLOT_GAP).into_iter().max().unwrap_or_default();
        let lying = pack(&plan.resistors, rows_width);
        let band = band_spans(&plan, &lying);
        let band_tracks = assign_tracks(&band);
        let band_count = band_tracks.iter().flatten().max().map_or(1, |last| last + 1) as Nm;
        let band_y = |net: usize| -> Result<Nm> { Ok(BAND_TOP - band_tracks[net].ok_or_else(|| anyhow!("{} has no track in the band", plan.nets[net]))? as Nm * TRACK_PITCH) };
        let lanes = lying.iter().map(|placed| placed.lane + 1).max().unwrap_or_default();
        let mut lane_top = BAND_TOP - (band_count - 1) * TRACK_PITCH - PAD / 2 - GAP;
        for lane in 0..lanes {
            let members: Vec<usize> = (0..lying.len()).filter(|index| lying[*index].lane == lane).collect();
            for index in &members {
                let resistor = &plan.resistors[*index];
                let at = Transform::new(lying[*index].x - resistor.outline.x0, lane_top - resistor.outline.y1, false)?.turned(1);
                canvas.place(&resistor.view.name, at);
                instances.push(resistor.instance);
                let shift = Transform::new(at.dx, at.dy, false)?;
                for (head, net) in &resistor.heads {
                    let head = head.transformed(&shift);
                    rise(&mut canvas, Row::Nmos, head.centre_x(), head.centre_y(), band_y(*net)?)?;
                }
            }
            lane_top -= members.iter().map(|index| plan.resistors[*index].outline.height()).max().unwrap_or_default() + GAP;
        }
        for (net, span) in band.iter().enumerate() {
            let Some((low, high)) = span else { continue };
            let y = band_y(net)?;
            let track = Rect::new(*low, y - PAD / 2, *high, y + PAD / 2)?;
            canvas.metal(3, track)?;
            spots.entry(plan.nets[net].clone()).or_insert((3, track));
        }

        // Join each net of the band to its rail or its main track
        for (net, join) in &plan.joins {
            let y = band_y(*net)?;
            match join {
                Join::Rail(Row::Nmos, x) => rise(&mut canvas, Row::Nmos, *x, RAIL / 2, y)?,
                Join::Rail(Row::Pmos, x) => rise(&mut canvas, Row::Pmos, *x, supply_y, y)?,
                Join::Track(x) => {
                    let top = track_y(*net)?;
                    canvas.metal(4, Rect::new(x - PAD / 2, y - PAD / 2, x + PAD / 2, top + PAD / 2)?)?;
                    for end in [y, top] {
                        canvas.rect(rules::via_above(3)?, Rect::centred(*x, end, rules::VIA_SIZE, rules::VIA_SIZE)?);
                    }
                }
            }
        }
    }

    // Draw the rails of every tier across the cell, the substrate tie under each NMOS rail and the well with its tie under each PMOS rail
    let outline = canvas.bbox(views)?;
    let straps = if drawn.len() > 1 { 2 } else { 0 };
    let (left, right) = (outline.x0 - TIE_INSET, outline.x1 + TIE_INSET + straps * TRACK_PITCH);
    for tier in &drawn {
        if let Some(net) = plan.rails[0] {
            let rail = Rect::new(left, tier.floor - RAIL / 2, right, tier.floor + RAIL / 2)?;
            canvas.metal(1, rail)?;
            mos::tie(&mut canvas, Rect::new(left + TIE_INSET, tier.floor - TIE / 2, right - TIE_INSET, tier.floor + TIE / 2)?, true)?;
            spots.insert(plan.nets[net].clone(), (1, rail));
        }
        if let Some(net) = plan.rails[1] {
            let span = tier.wells.iter().copied().reduce(|a, b| a.union(&b)).ok_or_else(|| anyhow!("a tier holds no PMOS"))?;
            let tie = Rect::new(span.x0 + rules::NWELL_OVER_TIE, tier.tie_y, span.x1 - rules::NWELL_OVER_TIE, tier.tie_y + TIE)?;
            mos::tie(&mut canvas, tie, false)?;
            canvas.rect(rules::NWELL, span.union(&tie.grown(rules::NWELL_OVER_TIE)?));
            let rail = Rect::new(left, tier.supply_y - RAIL / 2, right, tier.supply_y + RAIL / 2)?;
            canvas.metal(1, rail)?;
            spots.insert(plan.nets[net].clone(), (1, rail));
        }
    }

    // Join the rails of one net in every tier with a Metal2 strap past the right end of the rows
    for (place, (rail, row)) in plan.rails.iter().zip([Row::Nmos, Row::Pmos]).enumerate().take(straps as usize) {
        if rail.is_none() {
            continue;
        }
        let x = outline.x1 + TIE_INSET + PAD / 2 + place as Nm * TRACK_PITCH;
        let heights: Vec<Nm> = drawn.iter().map(|tier| if row == Row::Nmos { tier.floor } else { tier.supply_y }).collect();
        let strap = Rect::new(x - PAD / 2, heights[0] - PAD / 2, x + PAD / 2, heights[heights.len() - 1] + PAD / 2)?;
        canvas.metal(2, strap)?;
        for y in heights {
            canvas.rect(rules::via_above(1)?, Rect::centred(x, y, rules::VIA_SIZE, rules::VIA_SIZE)?);
        }
    }

    // Label every port on its rail or its track
    for port in &cell.ports {
        let (level, rect) = spots.get(port.as_str()).ok_or_else(|| anyhow!("port {port} reaches no device, so it has no place for a label"))?;
        canvas.label(port, *level, *rect)?;
    }
    Ok((canvas, instances))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::devices::{Mos, Npn13G2, Rppd};
    use crate::layout::mock;

    fn lv(kind: MosKind, width: Nm, length: Nm, fingers: u32) -> Device {
        Device::Mos(Mos::new(kind, width, length, fingers).unwrap())
    }

    /// Three inverters into a NAND, one NMOS of four fingers, a long-channel PMOS and a gate tied to vss.
    fn chain() -> Cell {
        let (n, p) = (MosKind::LvNmos, MosKind::LvPmos);
        let mut cell = Cell::new("chain", &["a", "b", "y", "vdd", "vss"]);
        let parts: [(&str, Device, [&str; 4]); 12] = [
            ("XP1", lv(p, 1_000, 130, 1), ["a1", "a", "vdd", "vdd"]),
            ("XN1", lv(n, 500, 130, 1), ["a1", "a", "vss", "vss"]),
            ("XP2", lv(p, 2_000, 1_000, 1), ["a2", "a1", "vdd", "vdd"]),
            ("XN2", lv(n, 4_000, 130, 4), ["a2", "a1", "vss", "vss"]),
            ("XP3", lv(p, 150, 130, 1), ["a3", "a2", "vdd", "vdd"]),
            ("XN3", lv(n, 150, 130, 1), ["a3", "a2", "vss", "vss"]),
            ("XPA", lv(p, 1_000, 130, 1), ["y", "a3", "vdd", "vdd"]),
            ("XPB", lv(p, 1_000, 130, 1), ["y", "b", "vdd", "vdd"]),
            ("XNA", lv(n, 2_000, 130, 2), ["y", "a3", "mid", "vss"]),
            ("XNB", lv(n, 2_000, 130, 2), ["mid", "b", "vss", "vss"]),
            ("XNS", lv(n, 300, 500, 1), ["mid", "y", "y", "vss"]),
            ("XNO", lv(n, 300, 130, 1), ["a3", "vss", "vss", "vss"]),
        ];
        for (name, device, nets) in parts {
            cell.add(name, device, &nets).unwrap();
        }
        cell.check_wiring().unwrap();
        cell
    }

    /// Group the drawn metal and poly with the devices' terminals into nets, as an extractor would, and name each group.
    struct Extracted {
        groups: Vec<usize>,
        shapes: Vec<(i32, Rect)>,
        names: BTreeMap<usize, String>,
    }

    fn find(groups: &mut Vec<usize>, index: usize) -> usize {
        let mut root = index;
        while groups[root] != root {
            root = groups[root];
        }
        groups[index] = root;
        root
    }

    fn touches(a: &Rect, b: &Rect) -> bool {
        let across = a.x1.min(b.x1) - a.x0.max(b.x0);
        let along = a.y1.min(b.y1) - a.y0.max(b.y0);
        across >= 0 && along >= 0 && (across > 0 || along > 0)
    }

    fn extract(canvas: &Canvas, instances: &[&Instance], views: &Views) -> Result<Extracted, String> {
        // Number the conductors: 0 poly, 1 to 4 metal; cuts join the one below to the one above
        let level = |layer: rules::Layer| -> Option<i32> {
            if layer == rules::GATPOLY {
                return Some(0);
            }
            rules::metal_level(layer).map(|level| level as i32)
        };
        let cut = |layer: rules::Layer| -> Option<i32> {
            if layer == rules::CONT {
                return Some(0);
            }
            (1..=4).find(|level| rules::via_above(*level).unwrap() == layer).map(|level| level as i32)
        };
        let mut shapes: Vec<(i32, Rect)> = canvas.shapes.iter().filter_map(|(layer, rect)| level(*layer).map(|level| (level, *rect))).collect();
        let mut tags: Vec<(usize, String)> = Vec::new();

        // Tag each device's strips and gates with its nets
        for (placed, instance) in canvas.placed.iter().zip(instances) {
            for terminal in &views[&placed.device].terminals {
                let net = match terminal.name.as_str() {
                    "d" | "a" => &instance.nets[0],
                    "g" | "b" => &instance.nets[1],
                    "s" => &instance.nets[2],
                    _ => continue,
                };
                shapes.push((level(terminal.layer).unwrap(), terminal.rect.transformed(&placed.transform)));
                tags.push((shapes.len() - 1, net.clone()));
            }
        }

        // Join what touches on one level and what a cut lands on
        let mut groups: Vec<usize> = (0..shapes.len()).collect();
        for first in 0..shapes.len() {
            for second in first + 1..shapes.len() {
                if shapes[first].0 == shapes[second].0 && touches(&shapes[first].1, &shapes[second].1) {
                    let (a, b) = (find(&mut groups, first), find(&mut groups, second));
                    groups[a] = b;
                }
            }
        }
        for (layer, rect) in &canvas.shapes {
            let Some(below) = cut(*layer) else { continue };
            let landed: Vec<usize> = (0..shapes.len()).filter(|index| (shapes[*index].0 == below || shapes[*index].0 == below + 1) && shapes[*index].1.overlaps(rect)).collect();
            for pair in landed.windows(2) {
                let (a, b) = (find(&mut groups, pair[0]), find(&mut groups, pair[1]));
                groups[a] = b;
            }
        }

        // Name the groups, failing on a short
        let mut names: BTreeMap<usize, String> = BTreeMap::new();
        for (index, net) in &tags {
            let root = find(&mut groups, *index);
            if let Some(other) = names.get(&root).filter(|other| *other != net) {
                return Err(format!("{other} and {net} are shorted"));
            }
            names.insert(root, net.clone());
        }
        Ok(Extracted { groups, shapes, names })
    }

    fn check(cell: &Cell, views: &Views) -> Canvas {
        let (canvas, instances) = layout(cell, views).unwrap();
        assert_eq!(instances.len(), cell.instances.len());
        inspect(cell, &canvas, &instances, views).unwrap();
        canvas
    }

    /// Check that no two nets short or come within spacing, that each net is whole and reaches a track or a rail, and that each port is pinned on its net.
    fn inspect(cell: &Cell, canvas: &Canvas, instances: &[&Instance], views: &Views) -> Result<(), String> {
        let mut found = extract(canvas, instances, views)?;
        let count = found.shapes.len();
        let roots: Vec<usize> = (0..count).map(|index| find(&mut found.groups, index)).collect();

        // Check that each net is one group holding a track or a rail
        let mut nets: Vec<&String> = cell.instances.iter().flat_map(|instance| &instance.nets[..3]).collect();
        nets.sort();
        nets.dedup();
        for net in nets {
            let held: Vec<usize> = found.names.iter().filter(|(_, name)| *name == net).map(|(root, _)| *root).collect();
            println!("net {net}: {} group(s)", held.len());
            if held.len() != 1 {
                return Err(format!("net {net} is open in {} pieces", held.len()));
            }
            let on_track = (0..count).any(|index| roots[index] == held[0] && found.shapes[index].0 == 3);
            let on_rail = (0..count).any(|index| roots[index] == held[0] && found.shapes[index].0 == 1 && found.shapes[index].1.height() == RAIL);
            if !on_track && !on_rail {
                return Err(format!("net {net} reaches no track and no rail"));
            }
        }

        // Check that metal of different groups keeps its spacing, and poly too
        for first in 0..count {
            for second in first + 1..count {
                let ((level, a), (other, b)) = (found.shapes[first], found.shapes[second]);
                if level != other || roots[first] == roots[second] {
                    continue;
                }
                let space = match level {
                    0 => 180,
                    1 => rules::METAL1_SPACE,
                    _ => rules::METAL_SPACE,
                };
                if a.grown(space).unwrap().overlaps(&b) {
                    return Err(format!("level {level}: {a:?} ({:?}) and {b:?} ({:?}) lie within {space} nm", found.names.get(&roots[first]), found.names.get(&roots[second])));
                }
            }
        }

        // Check that every port is labelled on metal of its own net
        for port in &cell.ports {
            let label = canvas.labels.iter().find(|label| &label.text == port).ok_or(format!("port {port} has no pin"))?;
            let under = (0..count).find(|index| found.shapes[*index].0 == label.level as i32 && found.shapes[*index].1.overlaps(&label.rect)).ok_or(format!("pin {port} lies on no metal"))?;
            let own = found.names.get(&roots[under]).map(String::as_str);
            println!("pin {port} on Metal{} over {own:?}", label.level);
            if own != Some(port.as_str()) && !(own.is_none() && (port == "vdd" || port == "vss")) {
                return Err(format!("pin {port} lies on {own:?}"));
            }
        }
        Ok(())
    }

    #[test]
    fn chain_is_drawn_without_shorts_or_opens() {
        let cell = chain();
        let views = mock::views(&[&cell]);
        let canvas = check(&cell, &views);
        let outline = canvas.bbox(&views).unwrap();
        println!("chain is {} x {} nm with {} shapes", outline.width(), outline.height(), canvas.shapes.len());

        // Check that the well covers every PMOS and no NMOS
        let wells: Vec<Rect> = canvas.shapes.iter().filter(|(layer, _)| *layer == rules::NWELL).map(|(_, rect)| *rect).collect();
        assert_eq!(wells.len(), 1);
        for placed in &canvas.placed {
            let body = views[&placed.device].span("s").unwrap().union(&views[&placed.device].span("d").unwrap()).transformed(&placed.transform);
            let pmos = views[&placed.device].pcell == "pmos";
            assert_eq!(wells[0].contains(&body), pmos, "{}", placed.device);
            assert!(pmos || !wells[0].grown(310).unwrap().overlaps(&body), "{}", placed.device);
        }
    }

    #[test]
    fn pfd_of_the_spec_is_drawn_clean() {
        let spec = crate::spec::load(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/specs/fd.toml"))).unwrap();
        let cell = crate::sizing::pfd(&spec).unwrap();
        let views = mock::views(&[&cell]);
        let canvas = check(&cell, &views);
        let outline = canvas.bbox(&views).unwrap();
        println!("pfd is {} x {} nm", outline.width(), outline.height());

        // Check that the flops and the latches take a tier each, joined by columns
        let plan = plan(&cell, &views).unwrap();
        let tiers = tiers(&plan);
        let columns: Vec<&str> = tiers.columns.iter().map(|(net, _)| plan.nets[*net].as_str()).collect();
        println!("pfd in {} tiers, columns {columns:?}", tiers.orders.len());
        assert_eq!(tiers.orders.len(), 2);
        assert!(!columns.is_empty() && columns.len() < 5, "{columns:?}");
        assert_eq!(canvas.shapes.iter().filter(|(layer, _)| *layer == rules::PSD).count(), 2);
    }

    #[test]
    fn cell_with_resistors_stays_in_one_tier() {
        let mut cell = loaded();
        for index in 0..40 {
            cell.add(&format!("XPW{index}"), lv(MosKind::LvPmos, 1_000, 130, 1), &["out", "vin", "vdd", "vdd"]).unwrap();
        }
        let views = mock::views(&[&cell]);
        let plan = plan(&cell, &views).unwrap();
        let tiers = tiers(&plan);
        let width = row_widths(&plan, &tiers.orders[0]).into_iter().max().unwrap();
        println!("loaded and widened: {} tier(s), {width} nm", tiers.orders.len());
        assert!(width > TIER_WIDTH);
        assert_eq!(tiers.orders.len(), 1);
        assert!(tiers.columns.is_empty());
    }

    #[test]
    fn cp1_of_the_spec_is_drawn_clean() {
        let spec = crate::spec::load(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/specs/fd.toml"))).unwrap();
        let cell = crate::cp1::cp1(&spec).unwrap();
        let views = mock::views(&[&cell]);
        let canvas = check(&cell, &views);
        let outline = canvas.bbox(&views).unwrap();
        println!("cp1 is {} x {} nm", outline.width(), outline.height());
        assert!(outline.width() < 150_000, "{outline:?}");
    }

    fn rppd(width: Nm, length: Nm) -> Device {
        Device::Res(Rppd::new(width, length).unwrap())
    }

    /// A reference from an rppd, a divider whose tap drives a PMOS, a pair of resistors that meet on a net of their own and a port on a resistor alone.
    fn loaded() -> Cell {
        let (n, p) = (MosKind::LvNmos, MosKind::LvPmos);
        let mut cell = Cell::new("loaded", &["vin", "out", "far", "vdd", "vss"]);
        cell.add("XR0", rppd(1_000, 20_000), &["vdd", "bias", "vss"]).unwrap();
        cell.add("XMR", lv(n, 4_000, 1_000, 2), &["bias", "bias", "vss", "vss"]).unwrap();
        cell.add("XMS", lv(n, 8_000, 500, 8), &["out", "bias", "vss", "vss"]).unwrap();
        cell.add("XR1", rppd(2_000, 12_000), &["vdd", "tap", "vss"]).unwrap();
        cell.add("XR2", rppd(2_000, 6_000), &["tap", "vss", "vss"]).unwrap();
        cell.add("XPT", lv(p, 4_000, 500, 4), &["out", "tap", "vdd", "vdd"]).unwrap();
        cell.add("XPI", lv(p, 1_000, 130, 1), &["out", "vin", "vdd", "vdd"]).unwrap();
        cell.add("XR3", rppd(1_000, 3_000), &["out", "mid", "vss"]).unwrap();
        cell.add("XR4", rppd(1_000, 3_000), &["mid", "far", "vss"]).unwrap();
        cell.check_wiring().unwrap();
        cell
    }

    #[test]
    fn resistors_lie_in_a_band_under_the_rows() {
        let cell = loaded();
        let views = mock::views(&[&cell]);
        let canvas = check(&cell, &views);
        let outline = canvas.bbox(&views).unwrap();
        println!("loaded is {} x {} nm", outline.width(), outline.height());

        // Check that the resistors lie under the substrate tie and keep the gap from every other device
        let outlines: Vec<(bool, Rect)> = canvas.placed.iter().map(|placed| (views[&placed.device].pcell == "rppd", views[&placed.device].bbox.transformed(&placed.transform))).collect();
        let tie = canvas.shapes.iter().find(|(layer, _)| *layer == rules::PSD).unwrap().1;
        assert_eq!(outlines.iter().filter(|(lying, _)| *lying).count(), 5);
        for (index, (lying, rect)) in outlines.iter().enumerate() {
            if !lying {
                continue;
            }
            println!("resistor at {rect:?}");
            assert!(rect.width() > rect.height() && rect.y1 + GAP <= tie.y0, "{rect:?}");
            for (other, (_, beside)) in outlines.iter().enumerate() {
                assert!(other == index || !rect.grown(GAP - 5).unwrap().overlaps(beside), "{rect:?} and {beside:?}");
            }
        }

        // Take out the Metal4 columns left of the rows, which opens the nets that the band shares with them
        let (canvas, instances) = layout(&cell, &views).unwrap();
        let metal4 = rules::metal(4).unwrap();
        let mut cut = canvas.clone();
        cut.shapes.retain(|(layer, rect)| *layer != metal4 || rect.x1 > 0);
        let error = inspect(&cell, &cut, &instances, &views).unwrap_err();
        println!("no columns: {error}");
        assert!(error.contains("open"), "{error}");
    }

    #[test]
    fn resistors_alone_are_drawn_over_a_substrate_rail() {
        let mut cell = Cell::new("divider", &["top", "tap", "vss"]);
        cell.add("XR1", rppd(1_000, 8_000), &["top", "tap", "vss"]).unwrap();
        cell.add("XR2", rppd(1_000, 4_000), &["tap", "vss", "vss"]).unwrap();
        let views = mock::views(&[&cell]);
        let canvas = check(&cell, &views);
        assert!(canvas.shapes.iter().any(|(layer, _)| *layer == rules::PSD));
        assert!(!canvas.shapes.iter().any(|(layer, _)| *layer == rules::NWELL));
    }

    #[test]
    fn heads_keep_a_pad_pitch_in_lanes_of_the_width() {
        let mut cell = loaded();
        cell.add("XR5", rppd(1_000, 60_000), &["vdd", "far", "vss"]).unwrap();
        let views = mock::views(&[&cell]);
        let plan = plan(&cell, &views).unwrap();
        let width = 30_000;
        let lying = pack(&plan.resistors, width);
        let mut heads: Vec<Nm> = Vec::new();
        for (resistor, placed) in plan.resistors.iter().zip(&lying) {
            println!("{} in lane {} at x = {}", resistor.instance.name, placed.lane, placed.x);
            let long = resistor.outline.width() > width;
            assert!(long || placed.x + resistor.outline.width() <= width, "{}", resistor.instance.name);
            heads.extend(head_xs(resistor, placed.x));
        }
        heads.sort();
        assert!(heads.windows(2).all(|pair| pair[1] - pair[0] >= PITCH), "{heads:?}");

        // Check that the long resistor takes a lane of its own
        let long = lying[plan.resistors.iter().position(|resistor| resistor.instance.name == "XR5").unwrap()];
        assert_eq!(lying.iter().filter(|placed| placed.lane == long.lane).count(), 1);
    }

    #[test]
    fn band_nets_join_their_rails_and_tracks() {
        let cell = loaded();
        let views = mock::views(&[&cell]);
        let plan = plan(&cell, &views).unwrap();
        let joined: Vec<(&str, Join)> = plan.joins.iter().map(|(net, join)| (plan.nets[*net].as_str(), *join)).collect();
        println!("joins {joined:?}");
        let find = |name: &str| joined.iter().find(|(net, _)| *net == name).map(|(_, join)| *join);
        assert_eq!(find("vss"), Some(Join::Rail(Row::Nmos, DROP_X)));
        assert!(matches!(find("vdd"), Some(Join::Rail(Row::Pmos, _))));
        assert!(matches!(find("bias"), Some(Join::Track(_))));
        assert!(matches!(find("tap"), Some(Join::Track(_))));
        assert_eq!(find("mid"), None);
        assert_eq!(find("far"), None);
    }

    #[test]
    fn body_off_the_substrate_fails() {
        let mut cell = loaded();
        cell.instances[0].nets[2] = "sub".into();
        let views = mock::views(&[&cell]);
        let error = draw(&cell, &views).unwrap_err().to_string();
        println!("body off the substrate: {error}");
        assert!(error.contains("XR0") && error.contains("sub"), "{error}");

        let mut cell = loaded();
        cell.instances[0].nets[2] = "vdd".into();
        let error = draw(&cell, &views).unwrap_err().to_string();
        println!("body on the well: {error}");
        assert!(error.contains("XR0") && error.contains("vdd"), "{error}");
    }

    #[test]
    fn rail_nets_drop_from_the_channel() {
        // Tie an NMOS drain to vdd and a PMOS gate to vss, so both rails need tracks
        let (n, p) = (MosKind::LvNmos, MosKind::LvPmos);
        let mut cell = Cell::new("ties", &["a", "y", "vdd", "vss"]);
        cell.add("XN1", lv(n, 1_000, 130, 1), &["vdd", "a", "y", "vss"]).unwrap();
        cell.add("XP1", lv(p, 1_000, 130, 1), &["y", "vss", "a", "vdd"]).unwrap();
        cell.add("XN2", lv(n, 500, 130, 1), &["y", "y", "vss", "vss"]).unwrap();
        let views = mock::views(&[&cell]);
        check(&cell, &views);
    }

    #[test]
    fn inspection_finds_a_short_an_open_and_a_lost_pin() {
        let cell = chain();
        let views = mock::views(&[&cell]);
        let (canvas, instances) = layout(&cell, &views).unwrap();
        let metal3 = rules::metal(3).unwrap();
        let tracks: Vec<Rect> = canvas.shapes.iter().filter(|(layer, _)| *layer == metal3).map(|(_, rect)| *rect).collect();

        // Bridge the two lowest tracks that overlap along x
        let (low, high) = tracks.iter().flat_map(|a| tracks.iter().map(move |b| (a, b))).find(|(a, b)| b.y0 - a.y1 == TRACK_PITCH - PAD && a.x0.max(b.x0) + PAD < a.x1.min(b.x1)).unwrap();
        let x = low.x0.max(high.x0);
        let mut shorted = canvas.clone();
        shorted.metal(3, Rect::new(x, low.y0, x + PAD, high.y1).unwrap()).unwrap();
        let error = inspect(&cell, &shorted, &instances, &views).unwrap_err();
        println!("bridged tracks: {error}");
        assert!(error.contains("shorted"), "{error}");

        // Take out every Via2, which opens each net that joins the NMOS row
        let mut opened = canvas.clone();
        opened.shapes.retain(|(layer, _)| *layer != rules::via_above(2).unwrap());
        let error = inspect(&cell, &opened, &instances, &views).unwrap_err();
        println!("no Via2: {error}");
        assert!(error.contains("open"), "{error}");

        // Move a pin off its net
        let mut moved = canvas.clone();
        let (a, y) = (moved.labels.iter().position(|label| label.text == "a").unwrap(), moved.labels.iter().position(|label| label.text == "y").unwrap());
        moved.labels[a].rect = moved.labels[y].rect;
        let error = inspect(&cell, &moved, &instances, &views).unwrap_err();
        println!("pin a on y: {error}");
        assert!(error.contains("pin a"), "{error}");
    }

    #[test]
    fn nmos_alone_is_drawn_without_a_well() {
        let n = MosKind::LvNmos;
        let mut cell = Cell::new("sink", &["bias", "out", "vss"]);
        cell.add("XM1", lv(n, 2_000, 1_000, 2), &["bias", "bias", "vss", "vss"]).unwrap();
        cell.add("XM2", lv(n, 8_000, 1_000, 8), &["out", "bias", "vss", "vss"]).unwrap();
        let views = mock::views(&[&cell]);
        let canvas = check(&cell, &views);
        assert!(!canvas.shapes.iter().any(|(layer, _)| *layer == rules::NWELL));
    }

    #[test]
    fn order_shortens_the_channel() {
        let cell = chain();
        let views = mock::views(&[&cell]);
        let plan = plan(&cell, &views).unwrap();
        let mut start: Order = [Vec::new(), Vec::new()];
        for (index, slot) in plan.slots.iter().enumerate() {
            start[row_index(slot.row)].push((index, false));
        }
        let before = cost(&plan, &start, &[]);
        let after = cost(&plan, &arrange(&plan, &(0..plan.slots.len()).collect::<Vec<usize>>(), &[]), &[]);
        println!("netlist order needs {before:?}, arranged {after:?}");
        assert!(after <= before);
    }

    #[test]
    fn tracks_share_only_where_spans_clear() {
        let spans = [Some((0, 1_000)), Some((500, 2_000)), Some((1_240, 3_000)), None, Some((1_200, 1_500))];
        let tracks = assign_tracks(&spans);
        println!("tracks {tracks:?}");
        assert_eq!(tracks, [Some(0), Some(1), Some(0), None, Some(2)]);
    }

    #[test]
    fn device_other_than_lv_mos_is_named() {
        let mut cell = chain();
        cell.add("XHV", Device::Mos(Mos::hv_nmos(1_000, 450, 1).unwrap()), &["y", "a", "vss", "vss"]).unwrap();
        let views = mock::views(&[&cell]);
        let error = draw(&cell, &views).unwrap_err().to_string();
        println!("hv device: {error}");
        assert!(error.contains("XHV") && error.contains("sg13_hv_nmos"), "{error}");

        let mut cell = chain();
        cell.add("XQ1", Device::Npn(Npn13G2::new(1).unwrap()), &["y", "a", "vss", "vss"]).unwrap();
        let views = mock::views(&[&cell]);
        let error = draw(&cell, &views).unwrap_err().to_string();
        println!("npn: {error}");
        assert!(error.contains("XQ1") && error.contains("npn13G2"), "{error}");
    }

    #[test]
    fn second_bulk_net_fails() {
        let mut cell = chain();
        cell.instances[1].nets[3] = "sub".into();
        let views = mock::views(&[&cell]);
        let error = draw(&cell, &views).unwrap_err().to_string();
        println!("two bulks: {error}");
        assert!(error.contains("XN1") && error.contains("sub"), "{error}");
    }
}
