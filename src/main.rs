use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use kumbiasizer::kit::corners::{self, Corner};
use kumbiasizer::console::say;
use kumbiasizer::gmid::{check, Table};
use kumbiasizer::netlist::MosKind;
use kumbiasizer::{blocks, budget, files, gmid, kit::Kit, layout, netlist::spice};

#[derive(Parser)]
#[command(name = "kumbiasizer", version, about = "Sizes, netlists and lays out SG13G2 lv bias blocks")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write the block's SPICE subcircuit
    Netlist {
        block: String,
        #[arg(long, default_value = "build/netlist")]
        out: PathBuf,
    },
    /// List the block's leaf cells for scripts/leaf.py
    Leaves {
        block: String,
        #[arg(long, default_value = "build/leaf")]
        out: PathBuf,
    },
    /// Place and route the block from its leaf cells, and write its GDS and LEF
    Layout {
        block: String,
        #[arg(long, default_value = "build/leaf")]
        leaves: PathBuf,
        #[arg(long, default_value = "build/gds")]
        gds: PathBuf,
        #[arg(long, default_value = "build/lef")]
        lef: PathBuf,
    },
    /// Sweep both lv devices at the locked corners into gm/ID tables
    Tables {
        #[arg(long, default_value = "build/gmid")]
        out: PathBuf,
        /// Only this corner, such as ss_m40 (repeatable, all 15 when left out)
        #[arg(long)]
        corner: Vec<String>,
        /// Then compare the tables with direct operating points at N random biases per corner
        #[arg(long, value_name = "N")]
        check: Option<usize>,
        /// Seed of the random biases of --check
        #[arg(long, value_name = "S", default_value_t = 1, requires = "check")]
        seed: u64,
        /// Only write each sweep deck with its start-up file into a folder of its own under DIR
        #[arg(long, value_name = "DIR", conflicts_with = "check")]
        decks: Option<PathBuf>,
    },
    /// Print the interpolated figures of one device at one bias, per um of width
    Lookup {
        /// nmos or pmos (or the model name, sg13_lv_nmos or sg13_lv_pmos)
        device: String,
        /// Corner, such as tt_27 or ss_m40
        corner: String,
        /// Channel length in um, one of the tables' lengths
        #[arg(long)]
        l: f64,
        /// Gate-source voltage in V (VSG for pmos)
        #[arg(long, allow_negative_numbers = true)]
        vgs: f64,
        /// Drain-source voltage in V (VSD for pmos)
        #[arg(long, allow_negative_numbers = true)]
        vds: f64,
        /// Source-bulk voltage in V (VBS for pmos)
        #[arg(long, default_value_t = 0.0, allow_negative_numbers = true)]
        vsb: f64,
        #[arg(long, default_value = "build/gmid")]
        tables: PathBuf,
    },
    /// Size the block from the gm/ID tables and write its sizes.rs
    Size {
        block: String,
        #[arg(long, default_value = "build/gmid")]
        tables: PathBuf,
        /// Folder for sizes.rs (default build/BLOCK)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Judge the own layout rules on build/gds/BLOCK.gds: exit 1 when a rule fails, 2 when it cannot be judged
    Check {
        block: String,
        #[arg(long, default_value = "build/gds")]
        gds: PathBuf,
    },
    /// Fit the wiring capacitance of extracted netlists, which `size` adds to its model
    Parasitics {
        block: String,
        /// A netlist that signoff extracted with capacitance; two of different core widths give a fixed part
        #[arg(long, required = true)]
        netlist: Vec<PathBuf>,
        /// The sign-off runs the netlists came from, their command and commit
        #[arg(long)]
        run: String,
        #[arg(long, default_value = "src/blocks/lna/parasitics.toml")]
        out: PathBuf,
    },
    /// List VDS minus VDSAT of every transistor of the built netlist at every corner and VDD
    Budget {
        block: String,
        /// The netlist to read, build/netlist/BLOCK.spice when left out
        #[arg(long)]
        netlist: Option<PathBuf>,
        #[arg(long, default_value = "build/reports")]
        out: PathBuf,
    },
}

fn write(path: &Path, bytes: &[u8]) -> Result<(), String> {
    files::write_atomic(path, bytes).map_err(|e| format!("{}: {e}", path.display()))
}

fn run(cli: Cli) -> Result<(), String> {
    match cli.command {
        // a failed rule exits 1 and a rule that cannot be judged 2, so CI tells them apart
        Command::Check { block, gds } => match own_rules(&block, &gds) {
            Ok(true) => Ok(()),
            Ok(false) => std::process::exit(1),
            Err(message) => {
                eprintln!("kumbiasizer: check cannot judge {block}: {message}");
                std::process::exit(2)
            }
        },
        Command::Netlist { block, out } => {
            Kit::from_env().map_err(|e| e.to_string())?;
            let circuit = blocks::circuit(&block)?;
            let text = spice::write(&circuit, &format!("generated by `kumbiasizer netlist {block}`"));
            let path = out.join(format!("{block}.spice"));
            files::write_atomic(&path, text.as_bytes()).map_err(|e| format!("{}: {e}", path.display()))
        }
        Command::Leaves { block, out } => {
            Kit::from_env().map_err(|e| e.to_string())?;
            let circuit = blocks::circuit(&block)?;
            let text = layout::leaves::format(&block, &layout::leaves::list(&circuit));
            write(&out.join(format!("{block}.leaves")), text.as_bytes())
        }
        Command::Layout { block, leaves, gds, lef } => {
            Kit::from_env().map_err(|e| e.to_string())?;
            let circuit = blocks::circuit(&block)?;
            let drawing = layout::generate(&circuit, &blocks::layout(&block)?, &leaves)?;
            let stream = layout::write::gds(&drawing)?;
            let text = format!("# generated by `kumbiasizer layout {block}`\n{}", layout::write::lef(&drawing)?);
            let (gds_path, lef_path) = (gds.join(format!("{block}.gds")), lef.join(format!("{block}.lef")));
            write(&gds_path, &stream)?;
            let um = |nm: i32| f64::from(nm) / 1000.0;
            let area = um(drawing.bbox.width()) * um(drawing.bbox.height());
            let rings: Vec<String> = drawing.rings.iter().map(|r| format!("{} {:.1}", r.name, r.area_um2())).collect();
            let ring_area: f64 = drawing.rings.iter().map(|r| r.area_um2()).sum();
            say(&format!(
                "layout: {block} {:.3} by {:.3} um, {area:.1} um2; rings {ring_area:.1} um2 ({:.1}%): {}",
                um(drawing.bbox.width()),
                um(drawing.bbox.height()),
                100.0 * ring_area / area,
                rings.join(", ")
            ));
            // the pair is one result, so a LEF that cannot be written takes the GDS with it
            write(&lef_path, text.as_bytes()).inspect_err(|_| {
                let _ = std::fs::remove_file(&gds_path);
            })
        }
        Command::Tables { out, corner, check, seed, decks } => {
            let kit = Kit::from_env().map_err(|e| e.to_string())?;
            let corners = if corner.is_empty() {
                corners::LOCKED.to_vec()
            } else {
                corner.iter().map(|name| Corner::find(name)).collect::<Result<_, _>>()?
            };
            if let Some(dir) = decks {
                let start = kumbiasizer::ngspice::spiceinit(&kit)?;
                for corner in &corners {
                    for kind in [MosKind::Nmos, MosKind::Pmos] {
                        let folder = dir.join(format!("{}_{}", kind.model(), corner.name));
                        write(&folder.join("deck.sp"), gmid::sweep::deck(kind, corner).as_bytes())?;
                        write(&folder.join(".spiceinit"), start.as_bytes())?;
                    }
                }
                return Ok(());
            }
            gmid::sweep::tables(&kit, &out, &corners, &|corner, outcome, seconds, refused| {
                let what = match outcome {
                    gmid::sweep::Outcome::Written => "written",
                    gmid::sweep::Outcome::Kept => "kept, key and checksum match",
                };
                say(&format!("tables: {} {what} ({seconds:.1} s)", corner.name));
                for reason in refused {
                    say(&format!("tables: swept again, {reason}"));
                }
            })?;
            match check {
                Some(count) => spot_check(&kit, &out, &corners, count, seed),
                None => Ok(()),
            }
        }
        Command::Lookup { device, corner, l, vgs, vds, vsb, tables } => {
            let kind = match device.as_str() {
                "nmos" | "sg13_lv_nmos" => MosKind::Nmos,
                "pmos" | "sg13_lv_pmos" => MosKind::Pmos,
                other => return Err(format!("unknown device '{other}': use nmos or pmos")),
            };
            let corner = Corner::find(&corner)?;
            if !(l.is_finite() && l > 0.0) {
                return Err(format!("L of {l} um is not a length"));
            }
            let l_nm = (l * 1000.0).round() as u32;
            let table = Table::load(&tables, kind, corner.name)?;
            let p = table.at(l_nm, vds, vsb, vgs)?;
            let (gate, drain, body) = match kind {
                MosKind::Nmos => ("VGS", "VDS", "VSB"),
                MosKind::Pmos => ("VSG", "VSD", "VBS"),
            };
            say(&format!("{} {} L {l} um {gate} {vgs} V {drain} {vds} V {body} {vsb} V, per um of width", kind.model(), corner.name));
            for (name, value, unit) in [
                ("ids/W", p.ids * 1e6, "uA/um"),
                ("gm/W", p.gm * 1e6, "uS/um"),
                ("gds/W", p.gds * 1e6, "uS/um"),
                ("gmb/W", p.gmb * 1e6, "uS/um"),
                ("gm/ID", p.gm_over_id(), "1/V"),
                ("gds/ID", p.gds_over_id(), "1/V"),
                ("vth", p.vth, "V"),
                ("vdss", p.vdss, "V"),
                ("cgg/W", p.cgg * 1e15, "fF/um"),
            ] {
                say(&format!("{name:<7} {value:>12.5e} {unit}"));
            }
            Ok(())
        }
        Command::Size { block, tables, out } => {
            let kit = Kit::from_env().map_err(|e| e.to_string())?;
            blocks::circuit(&block)?;
            let out = out.unwrap_or_else(|| PathBuf::from(format!("build/{block}")));
            let text = blocks::size(&kit, &block, &tables)?;
            write(&out.join("sizes.rs"), text.as_bytes())
        }
        Command::Parasitics { block, netlist, run, out } => {
            if block != "lna" {
                blocks::circuit(&block)?;
                return Err(format!("block '{block}' has no wiring model; only lna's sizer reads one"));
            }
            let mut extractions = Vec::new();
            for path in &netlist {
                let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
                let extraction = blocks::lna::parasitics::read_extracted(&text).map_err(|e| format!("{}: {e}", path.display()))?;
                let nets: Vec<String> =
                    ["RFIN", "RFOUT", "PGATE", "PB", "IB"].iter().map(|net| format!("{net} {:.1}", extraction.total(net) * 1e15)).collect();
                say(&format!("parasitics: {} core {:.1} um, fF: {}", path.display(), extraction.core_width_um, nets.join(", ")));
                extractions.push(extraction);
            }
            let wiring = blocks::lna::parasitics::Wiring::fit(&extractions, &run)?;
            let paths: Vec<String> = netlist.iter().map(|p| format!("--netlist {}", p.display())).collect();
            let command = format!("kumbiasizer parasitics lna {} --run '{run}'", paths.join(" "));
            write(&out, blocks::lna::parasitics::render(&wiring, &command).as_bytes())
        }
        Command::Budget { block, netlist, out } => {
            let kit = Kit::from_env().map_err(|e| e.to_string())?;
            blocks::circuit(&block)?;
            let netlist = netlist.unwrap_or_else(|| PathBuf::from(format!("build/netlist/{block}.spice")));
            let runs = budget::measure(&kit, &netlist, &block)?;
            let origin = format!(
                "Written by `kumbiasizer budget {block}` on {} from `{}`.",
                budget::today(),
                netlist.display()
            );
            write(&out.join(format!("{block}-budget.md")), budget::report(&block, &origin, &runs).as_bytes())
        }
    }
}

/// Compares the tables with direct operating points at `count` random biases per corner and
/// fails when a quantity with a limit is off by more than it.
// true when every rule holds
fn own_rules(block: &str, folder: &Path) -> Result<bool, String> {
    let circuit = blocks::circuit(block)?;
    let recipe = blocks::layout(block)?;
    let path = folder.join(format!("{block}.gds"));
    let bytes = std::fs::read(&path).map_err(|e| format!("{}: {e}", path.display()))?;
    let layout = layout::flat::read_layout(bytes, &path.display().to_string(), block)?;
    let verdicts = kumbiasizer::check::judge(&layout, &recipe, &circuit)?;
    for verdict in &verdicts {
        say(&format!("check: {block} {}", verdict.line()));
    }
    let failed = verdicts.iter().filter(|v| !v.pass).count();
    say(&format!("check: {block} {} rules, {failed} failed", verdicts.len()));
    Ok(failed == 0)
}

fn spot_check(kit: &Kit, dir: &Path, corners: &[Corner], count: usize, seed: u64) -> Result<(), String> {
    let (samples, lines) = check::run(kit, dir, corners, count, seed)?;
    let names: Vec<&str> = corners.iter().map(|c| c.name).collect();
    say(&format!("check: {} points, {count} at each of {}, seed {seed}", samples.len(), names.join(", ")));
    for line in &lines {
        let judged = match line.limit {
            Some(limit) => format!("limit {:.0}%  {}", limit * 100.0, if line.passed() { "pass" } else { "FAIL" }),
            None => "no limit".to_string(),
        };
        say(&format!(
            "check: {:<7} worst {:+.3}% at {}  {judged}",
            line.name,
            line.error * 100.0,
            samples[line.at].describe()
        ));
    }
    match lines.iter().find(|line| !line.passed()) {
        None => Ok(()),
        Some(line) => Err(format!(
            "spot check failed: {} is off by {:+.3}% at {}",
            line.name,
            line.error * 100.0,
            samples[line.at].describe()
        )),
    }
}

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("kumbiasizer: {message}");
            ExitCode::FAILURE
        }
    }
}
