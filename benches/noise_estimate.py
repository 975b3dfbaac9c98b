# ----------------------------------------------------------------------------
# noise_estimate.py  Random jitter from simulated sensitivities and noise
# ----------------------------------------------------------------------------
"""Random jitter at 5 GHz, estimated from simulated sensitivities and device noise.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so a noiseless run never gives random jitter. The blocks bench
calls estimate() with its own loop parameters, and benches/noise.py with
those of a sign-off run.
"""

import math
import re
from pathlib import Path

import numpy as np

import decks
import measure
from model_fit import model_module
from ngspice import BenchError, run, thread_cpu

budget = model_module("noise_budget")
loop_model = model_module("loop")

RATIO = 20
REFERENCE = 250e6
TARGET = RATIO * REFERENCE

# ---------------------------------------------------------------- ring transient
KICKS = 24
KICK_CHARGE = 2e-15
KICK_WIDTH = 2e-12
KICK_SPACING = 4
# edges this soon after a kick still carry its amplitude transient
KICK_SETTLE = 1.6
# The ring deck starts from its slow blocks' operating point, and vcm and
# vprop settle from that start over about 3 ns.
RING_WARMUP = 3.0e-9
# With the divider as load the ring period alternates by about 0.4 ps between
# odd and even cycles, so the kick fit carries a two-cycle pattern.
PATTERN = 2
TAIL_STEP = 20e-6
TAIL_SETTLE = 1.2e-9
TAIL_WINDOW = 8
NODES = ["xring.node4p", "xring.node4n", "xring.node1n", "xring.node1p", "tail"]

ISF_ORDER = 4
RING_NODES = 8
PHASES = 24

# ---------------------------------------------------------------- noise analyses
# Every .noise output is a current into a held node, read through a unit
# current-controlled voltage source, so no sense resistor adds its own noise.
FREQUENCIES = "dec 10 1e3 1e10"
OFFSET_GRID = budget.offsets(1e3, 1e8, 40)
WHITE_FREQUENCY = TARGET
STAGE_TERMINALS = [("inp", "xring.node4p"), ("inn", "xring.node4n"), ("outp", "xring.node1n"),
                   ("outn", "xring.node1p"), ("tail", "tail")]
ICP_CODE = 20
# Both pump switches are on for the PFD's reset overlap at lock (33 ps at tt).
PUMP_ON_TIME = 33e-12


# ---------------------------------------------------------------- lock setting
def lock_setting(lows, highs, target=TARGET):
    """Band and DAC code of target from a band table, as the loop's band search takes them.

    The band is the highest band code whose mid-code frequency is still at or
    above target, and the code lies on the line from code 0 to code 1023.
    """
    held = [band for band, (low, high) in enumerate(zip(lows, highs)) if (low + high) / 2 >= target]
    if not held:
        raise BenchError(f"no band reaches {target / 1e9:g} GHz at mid-code")
    band = max(held)
    low, high = lows[band], highs[band]
    if not low < high:
        raise BenchError(f"band {band} runs from {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    code = round(1023 * (target - low) / (high - low))
    if not 0 <= code <= 1023:
        raise BenchError(f"band {band} ({low / 1e9:.4f} to {high / 1e9:.4f} GHz) does not hold "
                         f"{target / 1e9:g} GHz")
    return band, code


# ---------------------------------------------------------------- ring sensitivity
def ring_deck(corner, netlist_text, band, code, kick_times, kick_charges, step_time, stop, stimuli=True):
    """The kicked ring deck, started with uic; without stimuli it is the deck for its slow blocks' start."""
    dac = [1 - bit for bit in decks.code_bits(code)]
    waves = "v(clk) " + " ".join(f"v({node})" for node in NODES)
    sources = f"""* charge kicks on one ring node, then a step of tail current
* (stimuli of the measurement, not stand-ins for a block)
{decks.kick_source(kick_times, kick_charges, "xring.node1p", KICK_WIDTH)}
istep 0 tail pwl(0 0 {step_time:.6e} 0 {step_time + 10e-12:.6e} {TAIL_STEP:.6e})
""" if stimuli else ""
    return f"""ring sensitivity at band {band}, code {code}
{decks.ring_bench(corner, netlist_text, decks.THERMOMETER + decks.BINARY, pump=False)}
{decks.static_drivers(decks.THERMOMETER + decks.BINARY, dac)}
{decks.static_drivers(decks.BAND, decks.band_bits(band))}

{sources}
{decks.ring_start("xring")}
{decks.transient(stop, waves, "ring.txt", start=True)}"""


def step_fit(edges, kicks, settle, pattern):
    """Least-squares fit of edge times with a slow drift, a repeating pattern and one step per kick.

    Edges within `settle` periods after a kick are left out.
    """
    count = np.arange(edges.size)
    period = np.median(np.diff(edges))
    keep = np.ones(edges.size, dtype=bool)
    for kick in kicks:
        keep &= ~((edges > kick) & (edges < kick + settle * period))
    columns = [np.ones(edges.size), count - count.mean(), ((count - count.mean()) / edges.size) ** 2]
    for position in range(1, pattern):
        columns.append((count % pattern == position).astype(float))
    for kick in kicks:
        columns.append((edges > kick).astype(float))
    matrix = np.array(columns).T[keep]
    solution, residual, rank, _ = np.linalg.lstsq(matrix, edges[keep], rcond=None)
    if rank < matrix.shape[1]:
        raise BenchError(f"the kick fit is singular ({rank} of {matrix.shape[1]} unknowns)")
    spread = float(np.std(edges[keep] - matrix @ solution))
    return solution[-len(kicks):], spread


def kick_schedule():
    """Kick times and charges, the tail step time and the stop time of the ring run.

    Each kick lands 1/KICKS of a period later in the cycle than the one
    before, and the sign alternates, so neighbouring phases of the fitted
    sensitivity average out the kick's own second-order effect.
    """
    period = 1 / TARGET
    first = RING_WARMUP + 3 * period
    times = [first + index * (KICK_SPACING + 1 / KICKS) * period for index in range(KICKS)]
    charges = [KICK_CHARGE * (1 if index % 2 == 0 else -1) for index in range(KICKS)]
    step = times[-1] + (KICK_SETTLE + TAIL_WINDOW + 0.5) * period
    stop = float(f"{step + TAIL_SETTLE + (TAIL_WINDOW + 1) * period:.6e}")
    return times, charges, step, stop


def ring_sensitivity(corner, netlist_text, folder, band, code):
    """Impulse sensitivity of node1p, tail sensitivity and the node voltages over one cycle."""
    kick_times, kick_charges, step_time, stop = kick_schedule()
    # The kick source's node leaves the sub-deck with the ring, so the start
    # is solved on the deck without its stimuli.
    schedule = (kick_times, kick_charges, step_time, stop)
    quiet = ring_deck(corner, netlist_text, band, code, *schedule, stimuli=False)
    values, gate, jump = decks.slow_start(quiet, decks.RING_TAIL_SHARE * corner.vdd, folder)
    run(decks.with_start(ring_deck(corner, netlist_text, band, code, *schedule), decks.ring_conditions(values)),
        folder, "ring")
    print(f"* noise ring deck: started from the slow blocks' operating point, DAC gate line {gate * 1e3:.3f} mV, "
          f"{jump * 1e3:+.3f} mV in the sub-deck's own start, set against it", flush=True)
    data = measure.read_wrdata(Path(folder) / "ring.txt", ["v(clk)"] + [f"v({node})" for node in NODES])
    measure.require_end(data["time"], stop, "the ring sensitivity run")
    return ring_analysis(data, corner.vdd / 2, kick_times, kick_charges, step_time, stop)


def ring_analysis(data, threshold, kick_times, kick_charges, step_time, stop):
    period = 1 / TARGET
    edges = measure.edge_times(data["time"], data["v(clk)"], threshold)

    # frequency and bias points from the kick-free cycles before the first kick
    quiet = edges[(edges > RING_WARMUP - period) & (edges < kick_times[0])]
    if quiet.size < 3:
        raise BenchError(f"{quiet.size} clk edges before the first kick, three needed")
    frequency = measure.frequency(quiet)
    start = quiet[-2]
    phases = np.arange(PHASES) / PHASES
    bias = {node: np.interp(start + phases / frequency, data["time"], data[f"v({node})"]) for node in NODES}

    # impulse sensitivity of node1p
    kicked = edges[(edges > RING_WARMUP - period) & (edges < step_time)]
    shifts, spread = step_fit(kicked, kick_times, KICK_SETTLE, PATTERN)
    isf = shifts / np.array(kick_charges)
    kick_phases = []
    for kick in kick_times:
        previous = edges[edges <= kick][-1]
        kick_phases.append(((kick + KICK_WIDTH / 2 - previous) * frequency) % 1.0)

    # tail current to frequency
    before = measure.frequency(edges, first=kick_times[-1] + KICK_SETTLE * period, last=step_time)
    after = measure.frequency(edges, first=step_time + TAIL_SETTLE, last=stop)
    tail_gain = (after - before) / TAIL_STEP

    return {"frequency": frequency, "kick_phases": np.array(kick_phases), "isf": isf, "fit_spread": spread,
            "tail_gain": tail_gain, "tail_frequency_before": before, "tail_frequency_after": after,
            "phases": phases, "bias": bias, "tail_voltage": float(np.mean(bias["tail"]))}


def fourier_fit(phases, values, order=ISF_ORDER):
    """Periodic least-squares fit; returns a function of phase (0 to 1)."""
    phases = np.asarray(phases, dtype=float)

    def basis(points):
        columns = [np.ones_like(points)]
        for harmonic in range(1, order + 1):
            columns += [np.cos(2 * np.pi * harmonic * points), np.sin(2 * np.pi * harmonic * points)]
        return np.array(columns).T

    if phases.size < 2 * order + 1:
        raise BenchError(f"{phases.size} kicks cannot fit {order} harmonics")
    coefficients, *_ = np.linalg.lstsq(basis(phases), np.asarray(values, dtype=float), rcond=None)
    return lambda points: basis(np.asarray(points, dtype=float)) @ coefficients


# ---------------------------------------------------------------- noise files
NOISE_PARTS = ("_1overf", "_corl", "_id", "_igb", "_igbd", "_igbs", "_igd", "_igs", "_rd", "_rg", "_rs",
               "_thermal")


def read_noise(path):
    """Frequency and the total output noise (V/sqrt(Hz)) of every device in an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no noise file")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path}: fewer than two frequencies")
    header = lines[0].split()
    if not header or header[0] != "frequency" or "onoise_spectrum" not in header:
        raise BenchError(f"{path}: not a noise spectrum ({' '.join(header[:3])})")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: a value is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise BenchError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(table)) or np.any(table < 0):
        raise BenchError(f"{path}: a noise density is not finite or is negative")
    columns = {}
    for index, name in enumerate(header[1:], start=1):
        if name.startswith("onoise_") and not name.endswith(NOISE_PARTS) and name not in columns:
            columns[name[len("onoise_"):]] = table[:, index]
    if np.any(columns["spectrum"] <= 0):
        raise BenchError(f"{path}: the output noise is not positive at every frequency")
    return table[:, 0], columns


def noise_run(deck, folder, name):
    """run() for a deck with .noise, which KLU breaks."""
    if re.search(r"(?im)^\s*\.options?\b.*\bklu\b", deck):
        raise BenchError(f"deck {name} asks for KLU, which breaks .noise")
    return run(deck, folder, name)


def noise_lines(output, source, name):
    """Control lines for one .noise run that writes every device's total to name.txt."""
    return [f"noise v({output}) {source} {FREQUENCIES} 1", f"setplot noise{{plot}}", f"wrdata {name}.txt all"]


def control(blocks):
    """Control block of several noise runs; each run adds a spectrum plot and a summary plot."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for number, (changes, run_lines) in enumerate(blocks):
        lines += changes
        lines += [line.replace("{plot}", str(2 * number + 1)) for line in run_lines]
    lines += ["echo BENCH_DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- ring stage noise
def stage_deck(corner, netlist_text, band, bias):
    """One ring stage and the band capacitor of its outn node, every terminal held.

    The stage is the ring's fourth, whose outn is node1p, the node the kicks
    reach. The current into the held outn node is the noise that node sees at
    that phase of the cycle.
    """
    first = {key: float(values[0]) for key, values in bias.items()}
    blocks = []
    for index in range(len(bias["tail"])):
        changes = [f"alter vhold_{terminal} dc = {bias[node][index]:.6f}" for terminal, node in STAGE_TERMINALS]
        blocks.append((changes, noise_lines("sense", "vdummy", f"stage{index:02d}")))
    holds = "\n".join(f"vhold_{terminal} {terminal} 0 dc {first[node]:.6f}" for terminal, node in STAGE_TERMINALS)
    return f"""ring stage noise at held terminals
.include "{corner.header}"
{netlist_text}
vlogic vdd_logic 0 {{vdd}}
xstage tail 0 inp inn outp outn ring_stage
xband 0 outn {' '.join(decks.BAND)} band_capacitor
{decks.static_drivers(decks.BAND, decks.band_bits(band))}
{holds}
hsense sense 0 vhold_outn 1
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k
{control(blocks)}"""


def stage_noise(corner, netlist_text, folder, band, bias):
    """Current noise (A^2/Hz) into node1p of each device at each phase, and at the carrier."""
    noise_run(stage_deck(corner, netlist_text, band, bias), folder, "stage")
    densities, whites, devices = {}, {}, None
    for index in range(len(bias["tail"])):
        frequency, columns = read_noise(Path(folder) / f"stage{index:02d}.txt")
        names = sorted(name for name in columns if name.startswith(("n.xstage.", "n.xband.")))
        if devices is None:
            devices = names
        elif names != devices:
            raise BenchError(f"phase {index} lists other devices than phase 0")
        for name in devices:
            densities.setdefault(name, []).append(np.interp(OFFSET_GRID, frequency, columns[name] ** 2))
            whites.setdefault(name, []).append(float(np.interp(WHITE_FREQUENCY, frequency, columns[name] ** 2)))
    if not devices:
        raise BenchError("the stage noise lists no device of the stage")
    return devices, {name: np.array(values) for name, values in densities.items()}, \
        {name: np.array(values) for name, values in whites.items()}


def ring_phase(sensitivity, devices, densities, whites):
    """Phase noise of the whole ring: eight nodes like node1p, each driven by its own devices."""
    frequency = sensitivity["frequency"]
    isf = fourier_fit(sensitivity["kick_phases"], sensitivity["isf"])(sensitivity["phases"])
    tail_isf = -sensitivity["tail_gain"] / frequency
    weights, density, white = [], [], []
    for name in devices:
        # a PMOS noise current leaves the tail as it enters the node
        pmos = name.rsplit(".", 1)[1].startswith("np") and name.startswith("n.xstage.")
        weights.append(isf - tail_isf if pmos else isf)
        density.append(densities[name])
        white.append(whites[name])
    node = budget.ring_node_phase(OFFSET_GRID, frequency, np.array(weights), np.array(density), np.array(white))
    return RING_NODES * node


# ---------------------------------------------------------------- tail feeders
def tail_deck(corner, netlist_text, band, code, tail_voltage):
    """Bias, filter, pump, DAC and transconductor into a tail held at its running voltage.

    Two runs: the pump idle (as between reference edges at lock), then with
    both pump switches on (as during the PFD's reset overlap).
    """
    dac = [1 - bit for bit in decks.code_bits(code)]
    icp = [(ICP_CODE >> bit) & 1 for bit in range(5)]
    switches = ["up", "upb", "dn", "dnb", "pump_enable"]
    idle = [0, 1, 0, 1, 1]
    pumping = [1, 0, 1, 0, 1]
    changes = [f"alter vset_{net} dc = {0.0 if value else corner.vdd}" for net, value in zip(switches, pumping)]
    blocks = [([], noise_lines("sense", "vdummy", "tail_idle")),
              (changes, noise_lines("sense", "vdummy", "tail_pumping"))]
    return f"""tail feeders noise at band {band}, code {code}
{decks.includes(corner, netlist_text)}
vsupply vdd 0 {{vdd}}
vlogic vdd_logic 0 {{vdd}}

xbias   vdd 0 ib_pump ib_dac ib_gm vcm bias
xfilter 0 vprop vcm proportional_filter
xpump   vdd 0 up upb dn dnb pump_enable icp0 icp1 icp2 icp3 icp4 ib_pump vprop charge_pump
xdac    vdd 0 ib_dac {' '.join(decks.THERMOMETER + decks.BINARY)} tail integral_dac
xgm     vdd 0 vprop vcm ib_gm tail fine_transconductor
{decks.static_drivers(decks.THERMOMETER + decks.BINARY, dac)}
{decks.static_drivers([f"icp{bit}" for bit in range(5)], icp)}
{decks.static_drivers(switches, idle)}

vhold_tail tail 0 dc {tail_voltage:.6f}
hsense sense 0 vhold_tail 1
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k
{control(blocks)}"""


def group_of(name):
    """Budget group of a device in the tail deck."""
    path = name.split(".")[1:]
    top = path[0] if path else ""
    if top in ("xdac", "xbias"):
        return "dac_bias"
    if top == "xgm":
        return "transconductor"
    if top in ("xfilter", "xpump"):
        return "filter_pump"
    if top.startswith("xdrive_"):
        net = top[len("xdrive_"):]
        return "dac_bias" if net in decks.THERMOMETER + decks.BINARY else "filter_pump"
    return None


def tail_noise(corner, netlist_text, folder, band, code, tail_voltage):
    """Tail current noise (A^2/Hz) of each group on OFFSET_GRID, the pump weighted by its duty."""
    noise_run(tail_deck(corner, netlist_text, band, code, tail_voltage), folder, "tail")
    groups = {"dac_bias": 0.0, "transconductor": 0.0, "filter_pump": 0.0}
    totals = {}
    duty = PUMP_ON_TIME * REFERENCE
    for state, weight in (("idle", 1.0 - duty), ("pumping", duty)):
        frequency, columns = read_noise(Path(folder) / f"tail_{state}.txt")
        totals[state] = np.interp(OFFSET_GRID, frequency, columns["spectrum"] ** 2)
        unplaced = []
        for name, values in columns.items():
            if name == "spectrum" or name.startswith(("r.rdummy", "rdummy")):
                continue
            group = group_of(name)
            if group is None:
                unplaced.append(name)
                continue
            groups[group] = groups[group] + weight * np.interp(OFFSET_GRID, frequency, values ** 2)
        if unplaced:
            raise BenchError(f"noise of {', '.join(unplaced[:4])} belongs to no group")
    return groups, totals


# ---------------------------------------------------------------- edge timing
def edge_deck(corner, netlist_text):
    """A kit inverter into another: noise and drive with its output held, then one edge."""
    kit = decks.KIT_INVERTER
    low, high = 0.2 * corner.vdd, 0.8 * corner.vdd
    return f"""edge timing noise of a kit inverter
.include "{corner.header}"
{netlist_text}
vlogic vdd_logic 0 {{vdd}}
xself 0 vdd_logic trip trip {kit}
vin in 0 dc {{vdd/2}}
xstage 0 vdd_logic in out {kit}
vhold_out out 0 dc {{vdd/2}}
hsense sense 0 vhold_out 1
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k
vedge edge_source 0 pwl(0 0 20p 0 40p {{vdd}})
xedge_driver 0 vdd_logic edge_source edge_in {kit}
xedge 0 vdd_logic edge_in edge_out {kit}
xedge_load 0 vdd_logic edge_out edge_load {kit}
cwire_edge edge_out 0 {{cwire}}
.control
op
let trip_point = v(trip)
alter vin dc = $&trip_point
noise v(sense) vdummy dec 10 1e8 1e10 1
setplot noise1
let white = onoise_spectrum[10]^2
print white
alter vin dc = {corner.vdd}
op
let drive = abs(i(vhold_out))
print drive
tran 0.1p 100p
meas tran edge_low when v(edge_out) = {low:.4f} rise = 1
meas tran edge_high when v(edge_out) = {high:.4f} rise = 1
echo BENCH_DONE
.endc
.end
"""


def edge_timing(corner, netlist_text, folder):
    """rms timing noise of one gate edge.

    The white current noise of the gate with its output held at mid-supply
    (both devices on, the noisiest point of the edge) is integrated over the
    edge's duration and divided by the drive current:
    sigma_t = sqrt(S_i * t_edge / 2) / I_drive.
    """
    log = noise_run(edge_deck(corner, netlist_text), folder, "edge")
    found = measure_values(log, ["white", "drive", "edge_low", "edge_high"])
    duration = (found["edge_high"] - found["edge_low"]) / 0.6
    if duration <= 0 or found["white"] <= 0 or found["drive"] <= 0:
        raise BenchError(f"edge timing: edge {duration:.3g} s, noise {found['white']:.3g} A^2/Hz, "
                         f"drive {found['drive']:.3g} A")
    return math.sqrt(found["white"] * duration / 2) / found["drive"]


def measure_values(log, names):
    found = {}
    for name in names:
        values = re.findall(rf"(?mi)^\s*{name}\s*=\s*([-+0-9.eE]+)", log)
        if not values:
            raise BenchError(f"the log gives no {name}")
        found[name] = float(values[-1])
        if not math.isfinite(found[name]):
            raise BenchError(f"{name} is not finite")
    return found


# ---------------------------------------------------------------- estimate
# Gate edges between the ring clock and the detectors' decisions, each with its
# own timing noise: the divider's retiming stage (3), the PFD's fb and ref
# sides (3 each) and the BBPD's input inverters (2). The BBPD acts only through
# the slow integral path, so shaping it like the PFD overstates it.
EDGE_STAGES = 11
LIMIT_PS = 4.0
FREQUENCY_TOLERANCE = 0.05
INTEGRAL_BUDGET_PS = 1.5

def runs(corner, netlist_text, folder, band, code):
    """The ring, stage, tail and edge runs of the estimate at the lock band and code."""
    started = thread_cpu()
    folder = Path(folder)
    ring = ring_sensitivity(corner, netlist_text, folder / "ring", band, code)
    if abs(ring["frequency"] / TARGET - 1) > FREQUENCY_TOLERANCE:
        raise BenchError(f"the ring runs at {ring['frequency'] / 1e9:.4f} GHz at band {band}, code {code}, "
                         f"not within {FREQUENCY_TOLERANCE:.0%} of {TARGET / 1e9:g} GHz")
    devices, densities, whites = stage_noise(corner, netlist_text, folder / "stage", band, ring["bias"])
    groups, totals = tail_noise(corner, netlist_text, folder / "tail", band, code, ring["tail_voltage"])
    edge = edge_timing(corner, netlist_text, folder / "edge")
    return dict(band=band, code=code, ring=ring, devices=devices, densities=densities, whites=whites, groups=groups,
                edge=edge, cpu_s=thread_cpu() - started)


def estimate(corner, netlist_text, folder, loop_parameters, band=None, code=None, done=None):
    """Random jitter at N = 20, 12 kHz to 80 MHz, and each source's share.

    done holds the result of runs() where the caller has made them already.
    Returns jitter_ps, <source>_ps for every source of the budget, the
    sensitivities and densities behind them, the output spectra and the CPU
    time of the runs.
    """
    p = loop_parameters
    if p.n != RATIO:
        raise BenchError(f"the estimate is made at N = {RATIO}, the loop parameters are at N = {p.n}")
    if done is None and (band is None or code is None):
        raise BenchError("the estimate needs a lock band and code, or the runs made at them")
    done = done or runs(corner, netlist_text, folder, band, code)
    band, code, ring, groups, edge = done["band"], done["code"], done["ring"], done["groups"], done["edge"]
    devices, densities, whites = done["devices"], done["densities"], done["whites"]

    # sources before the loop
    grid = OFFSET_GRID
    gain = ring["tail_gain"]
    at_ring = {
        "ring": ring_phase(ring, devices, densities, whites),
        "dac_bias": budget.tail_current_phase(grid, groups["dac_bias"], gain),
        "transconductor": budget.tail_current_phase(grid, groups["transconductor"], gain),
        "filter_pump": budget.tail_current_phase(grid, groups["filter_pump"], gain),
        "integral_quantisation": budget.delta_sigma_phase(grid, p.dac_step_hz, p.fref_hz),
    }
    at_detector = {
        "bbpd_divider": budget.timing_phase(grid, math.sqrt(EDGE_STAGES) * edge, p.fref_hz),
        "reference": budget.reference_phase(grid),
    }

    # loop shaping
    oscillator = loop_model.oscillator_transfer(p, grid)
    reference = loop_model.reference_transfer(p, grid)
    output, jitter, total = budget.budget(grid, at_ring, at_detector, oscillator, reference, ring["frequency"])

    # what the tail feeders may carry
    others = budget.power_sum(value for name, value in jitter.items() if name not in ("dac_bias", "transconductor"))
    room = math.sqrt(max(LIMIT_PS ** 2 - (others * 1e12) ** 2, 0.0)) * 1e-12
    allowed = {
        "allowed_tail_noise_limit": budget.allowed_tail_current(grid, oscillator, gain, ring["frequency"], room),
        "allowed_tail_noise_integral_budget": budget.allowed_tail_current(grid, oscillator, gain, ring["frequency"],
                                                                         INTEGRAL_BUDGET_PS * 1e-12),
    }

    isf = ring["isf"]
    result = {
        "jitter_ps": total * 1e12,
        **{f"{name}_ps": value * 1e12 for name, value in jitter.items()},
        "frequency_hz": ring["frequency"],
        "tail_gain_hz_per_a": gain,
        "tail_voltage_v": ring["tail_voltage"],
        "isf_rms_s_per_c": float(np.sqrt(np.mean(isf ** 2))),
        "isf_mean_s_per_c": float(np.mean(isf)),
        "kick_fit_spread_s": ring["fit_spread"],
        "edge_timing_s": edge,
        **{f"tail_{name}_a_per_rthz_{label}": float(np.sqrt(np.interp(offset, grid, groups[name])))
           for name in groups for label, offset in (("10k", 1e4), ("1m", 1e6), ("10m", 1e7))},
        **allowed,
        "band": band, "code": code,
        "spectra": {"offset_hz": grid.tolist(), **{name: values.tolist() for name, values in output.items()}},
        "cpu_s": done["cpu_s"],
    }
    return result


def report(result):
    """Lines for the bench log, figures last."""
    lines = [
        f"* noise estimate at band {result['band']}, code {result['code']}: ring at "
        f"{result['frequency_hz'] / 1e9:.4f} GHz, tail {result['tail_voltage_v']:.4f} V",
        f"* tail sensitivity {result['tail_gain_hz_per_a'] / 1e12:.3f} MHz/uA, node1p sensitivity rms "
        f"{result['isf_rms_s_per_c'] * 1e-3:.3f} ps/fC (mean {result['isf_mean_s_per_c'] * 1e-3:+.3f}), "
        f"kick fit residual {result['kick_fit_spread_s'] * 1e15:.0f} fs",
        f"* edge timing noise {result['edge_timing_s'] * 1e15:.1f} fs per gate, {EDGE_STAGES} gates",
    ]
    for name in ("dac_bias", "transconductor", "filter_pump"):
        lines.append(f"* tail noise of {name}: " + ", ".join(
            f"{result[f'tail_{name}_a_per_rthz_{label}'] * 1e9:.3f} nA/rtHz at {text}"
            for label, text in (("10k", "10 kHz"), ("1m", "1 MHz"), ("10m", "10 MHz"))))
    lines.append(f"* flat tail noise for {LIMIT_PS:g} ps with the other sources as they are: "
                 f"{result['allowed_tail_noise_limit'] * 1e9:.4f} nA/rtHz; for {INTEGRAL_BUDGET_PS:g} ps alone: "
                 f"{result['allowed_tail_noise_integral_budget'] * 1e9:.4f} nA/rtHz")
    lines.append(f"* CPU time of the runs {result['cpu_s']:.1f} s")
    lines.append("* random jitter is an estimate from simulated sensitivities and device noise")
    for name in budget.SOURCES:
        lines.append(f"jitter_{name}_ps = {result[f'{name}_ps']:.4f}")
    lines.append(f"jitter_ps = {result['jitter_ps']:.4f}")
    return lines
