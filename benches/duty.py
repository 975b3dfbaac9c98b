#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# duty.py  Output duty cycle at divide-by-1 under mismatch
# ----------------------------------------------------------------------------
"""Command bench: duty cycle of clk_out at 5 GHz, 20 seeds.

The ring runs with its DAC, fine transconductor, bias and filter, loaded by the
feedback divider, and drives the output divider at divide-by-1 and the output
buffer into 20 fF. The run without mismatch takes its band and code for
5 GHz from a band table that the bench measures first (tuning.band_table),
with probes of bands 0, 16 and 31 at code 0 and 1023, and is retuned from
there.

Mismatch in the bias and DAC mirrors moves the whole tail current, and at the
lock code (the 5 GHz setting of the run without mismatch) the seeds ran from
4.50 to 5.77 GHz at tt (signoff sim of ff2d9c8). Each seed therefore first
runs 6 cycles of 5 GHz at the lock code for its frequency, and is then retuned
to 5 GHz in one step on the band table scaled to that run, which leaves a few
percent. A seed whose tail current in its slow blocks' operating point
predicts a ring too slow for 6 cycles to hold three rising edges runs 12 or 24
from the start. The seeds take idle cores beside each other where there are any.

The run without mismatch starts as the loop decks do: its slow blocks from
their operating point (decks.run_started), the rest with uic and the ring
from its kick. The duty takes about 20 cycles to settle after the kick,
drifting from 60% towards 48.7% at tt, and 20 such runs would cost over 20
minutes. That run therefore settles for 30 cycles, and its two-cycle period must
have stopped moving by more than DECAY before the last 4 cycles, which give
the duty. Every seed starts its ring from that run's last point and its slow
blocks from their own operating point under the seed's draws, and runs 7
cycles. The residual drift of a seed run is about 0.1% per cycle, and the
duty is the mean of the complete cycles in the last 4.

The duty figure is the seed furthest from 50%, with its sign, so a row with a
lower and an upper limit sees both sides.

The run without mismatch is also retuned to 5 GHz within 0.5%, in up to two
more steps, and gives the supply power of the ring, its DAC, bias and filter,
the dividers and the output buffer there. The doubled wire load needs a higher
code for 5 GHz, and the power figure shows what that costs.
"""

import resource
import statistics
import sys

import decks
import matching
import measure
import spare
import tuning
from mismatch import SEEDS, SIGMA, with_mismatch
from ngspice import BenchError, Corner, leaf_netlist, run, thread_cpu

TARGET = 5.0e9
LOAD = 20e-15
# windows in cycles of 5 GHz; the frequency run holds three rising edges down to about 2 GHz
WINDOW = 4 / TARGET
NOMINAL_STOP = 30 / TARGET
FREQUENCY_STOP = 6 / TARGET
# Started at their own bias, some seeds ran under 2 GHz at the lock code, and
# some reach no 5 GHz setting, so a seed run with too few edges runs again
# twice as long, up to 24 cycles.
FREQUENCY_LIMIT = 24 / TARGET
SEED_STOP = 7 / TARGET
# A seed's frequency run starts twice as long, or four times, where its tail
# current predicts fewer periods in its window than FREQUENCY_PERIODS, because
# the 6-cycle run of such a seed ends with too few edges and is thrown away.
# The eight seeds under 3.5 GHz at tt went as the tail current to the power
# 0.86 to 0.93, and a seed that read 2.87 periods held too few edges.
FREQUENCY_LEAD = 0.1e-9
FREQUENCY_PERIODS = 2.7
TAIL_EXPONENT = 0.9
DECAY = 1e-3
# The band table comes from the tuning deck, whose ring lacks the output
# divider's load, so a run without mismatch more than 5% from 5 GHz is retuned
# and run again. Its frequency is taken over the last 2.4 ns, three rising
# edges down to about 1 GHz, and its duty over the last 0.8 ns as for the
# seeds.
NOMINAL_TOLERANCE = 0.05
NOMINAL_TRIES = 5
NOMINAL_WINDOW = 2.4e-9
# retuning of the run without mismatch for the power figure
POWER_STEPS = 2
POWER_TOLERANCE = 0.005


# ---------------------------------------------------------------- deck
def dac_inputs(code):
    """DAC input nets: the active-low bits share one driven net for low and one for high."""
    return ["dac_low" if bit else "dac_high" for bit in decks.code_bits(code)]


def deck(corner, netlist_text, band, code, start, stop, state=None):
    """The output path on the ring; without a state the ring is kicked, with one it starts from it."""
    if state is None:
        begin = decks.ring_start("xring")
        analysis = f".tran 1p {stop:.6e} {start:.6e} 1p uic"
        save = "set filetype=binary\nwrite state.raw"
    else:
        values = [f"{name}={value:.6g}" for name, value in state.items()]
        begin = "\n".join(".ic " + " ".join(values[index:index + 8]) for index in range(0, len(values), 8))
        analysis = f".tran 1p {stop:.6e} {start:.6e} 1p uic"
        save = ""
    # The run without a state writes every node for the seeds' .ic, so it saves them all.
    keep = "" if state is None else decks.saved("v(clk_out) v(clk) i(vsupply)")
    return f"""duty cycle at divide-by-1
{decks.ring_bench(corner, netlist_text, dac_inputs(code), pump=False)}

* register settings
{decks.static_drivers(decks.BAND, decks.band_bits(band))}
{decks.static_drivers(["dac_low", "dac_high"], [0, 1])}
{decks.static_drivers(["sel0", "sel1"], [0, 0])}

* output path
xoutdiv  vdd 0 clk clkb sel0 sel1 divided output_divider
xoutbuf  vdd 0 divided clk_out output_buffer
cload    clk_out 0 {LOAD:g}

{begin}
{decks.START_OPTIONS}
{analysis}
.control
set wr_singlescale
set wr_vecnames
{keep}
run
wrdata out.txt v(clk_out) v(clk) i(vsupply)
{save}
echo BENCH_DONE
.endc
.end
"""


def slow_blocks(corner, netlist_text, band, code, seed, folder):
    """Start values of the slow blocks at one setting under the seed's draws, and the ring tail current there.

    The sub-deck holds no stop time, so one start serves every run of a seed at that setting.
    """
    text = deck(corner, netlist_text, band, code, 0.0, FREQUENCY_STOP, {})
    text = text if seed is None else with_mismatch(text, seed)
    values, _, _ = decks.slow_start(text, decks.RING_TAIL_SHARE * corner.vdd, folder)
    if "i(vrest_tail)" not in values:
        raise BenchError(f"the slow blocks' operating point in {folder} holds no tail current")
    # The tail stays at its running value.
    slow = {vector: value for vector, value in values.items()
            if vector.startswith("v(") and "#" not in vector and vector != "v(tail)"}
    return slow, values["i(vrest_tail)"]


def edges(corner, netlist_text, band, code, seed, stop, state=None, name="duty", window=WINDOW, label=None,
          slow=None):
    """Edges of clk_out and the supply current over the last window; seed None runs without mismatch.

    Without a state the ring is kicked. With one it starts from the settled
    run, and its slow blocks from slow, or from their own operating point
    under the seed's draws where slow is not given.
    """
    folder = corner.folder / "duty" / (label or ("nominal" if seed is None else f"seed{seed}"))
    text = deck(corner, netlist_text, band, code, stop - window, stop, state)
    text = text if seed is None else with_mismatch(text, seed)
    if state is None:
        decks.run_started(text, corner.vdd, folder, name)
    else:
        if slow is None:
            slow, _ = slow_blocks(corner, netlist_text, band, code, seed, folder)
        text = deck(corner, netlist_text, band, code, stop - window, stop, {**state, **slow})
        run(text if seed is None else with_mismatch(text, seed), folder, name)
    data = measure.read_wrdata(folder / "out.txt", ["v(clk_out)", "i(vsupply)"])
    measure.require_end(data["time"], stop)
    rising = measure.edge_times(data["time"], data["v(clk_out)"], corner.vdd / 2)
    falling = measure.edge_times(data["time"], data["v(clk_out)"], corner.vdd / 2, rising=False)
    return rising, falling, folder, (data["time"], data["i(vsupply)"])


def supply_power(corner, supply, rising):
    """Mean supply power over whole periods, first to last rising edge."""
    if len(rising) < 2:
        raise measure.MeasureError("fewer than two rising edges of clk_out for the supply power")
    return measure.average_power(*supply, corner.vdd, rising[0], rising[-1])


def simulate(corner, netlist_text, band, code, seed, stop, state=None, name="duty", window=WINDOW, label=None,
             slow=None):
    """Frequency, per-cycle duty and supply power of clk_out over the last window."""
    rising, falling, folder, supply = edges(corner, netlist_text, band, code, seed, stop, state, name, window,
                                            label, slow)
    frequency = measure.frequency(rising)
    return frequency, measure.cycle_duties(rising, falling), folder, supply_power(corner, supply, rising)


def predicted_frequency(frequency, tail, nominal_tail):
    """Ring frequency of a seed from its tail current against that of the run without mismatch."""
    if not (frequency > 0 and tail > 0 and nominal_tail > 0):
        raise measure.MeasureError(f"no frequency prediction from {frequency:g} Hz, tail {tail:g} A "
                                   f"and nominal tail {nominal_tail:g} A")
    return frequency * (tail / nominal_tail) ** TAIL_EXPONENT


def frequency_stop(predicted):
    """Stop time of a frequency run whose window holds FREQUENCY_PERIODS predicted periods, doubled from 6 cycles."""
    stop = FREQUENCY_STOP
    while stop < FREQUENCY_LIMIT and predicted * (stop - FREQUENCY_LEAD) < FREQUENCY_PERIODS:
        stop *= 2
    return stop


def seed_run(corner, netlist, table, band, code, seed, state, nominal_tail, nominal_frequency):
    """Frequency of one seed at the lock code, its band, code, frequency and cycle duties once retuned, and CPU."""
    before = thread_cpu()
    folder = corner.folder / "duty" / f"seed{seed}"
    slow, tail = slow_blocks(corner, netlist, band, code, seed, folder)
    predicted = predicted_frequency(nominal_frequency, tail, nominal_tail)
    stop = frequency_stop(predicted)
    if stop > FREQUENCY_STOP:
        print(f"* seed {seed}: tail {tail * 1e3:.4f} mA predicts {predicted / 1e9:.3f} GHz at the lock code, "
              f"run for {stop * 1e9:.1f} ns")
    while True:
        try:
            first, _, _, _ = simulate(corner, netlist, band, code, seed, stop, state, "frequency",
                                      stop - FREQUENCY_LEAD, slow=slow)
            break
        except measure.MeasureError:
            if stop >= FREQUENCY_LIMIT:
                raise
            stop *= 2
            print(f"* seed {seed}: under three rising edges at the lock code, run again for {stop * 1e9:.1f} ns")
    try:
        seed_band, seed_code = decks.retuned(table, first, band, code, TARGET)
    except BenchError as error:
        # Its bias can leave a seed short of 5 GHz at every setting. Its duty
        # is then taken at the nearest end of the range, as the loop would hold it.
        seed_band, seed_code = (0, 1023) if first < TARGET else (31, 0)
        print(f"* seed {seed}: {error}, run at band {seed_band} code {seed_code}")
    slow, _ = slow_blocks(corner, netlist, seed_band, seed_code, seed, folder)
    stop, window = SEED_STOP, WINDOW
    while True:
        try:
            frequency, cycles, _, _ = simulate(corner, netlist, seed_band, seed_code, seed, stop, state,
                                               window=window, slow=slow)
            break
        except measure.MeasureError:
            if stop >= FREQUENCY_LIMIT:
                raise
            stop, window = 2 * stop, 2 * window
            print(f"* seed {seed}: under three rising edges in the duty window, run again for {stop * 1e9:.1f} ns")
    return first, seed_band, seed_code, frequency, cycles, thread_cpu() - before


def nominal_setting(frequency_at, table):
    """Band, code and frequency within NOMINAL_TOLERANCE of 5 GHz, from the band table and frequency_at(band, code)."""
    return decks.setting_near(frequency_at, table, TARGET, NOMINAL_TOLERANCE, NOMINAL_TRIES)


def main():
    try:
        corner = Corner.from_environment()
        netlist = leaf_netlist(corner)
        print(f"* duty bench at {corner.describe()}")
        print(f"* mismatch: delvtrand of sigma {SIGMA * 1e3:g} mV on every device, seeds "
              f"{SEEDS.start} to {SEEDS.stop - 1}")
        table = tuning.band_table(corner, netlist, "duty")

        # settled state without mismatch, at 5 GHz
        runs = {}

        def frequency_at(band, code):
            runs[band, code] = edges(corner, netlist, band, code, None, NOMINAL_STOP, window=NOMINAL_WINDOW)
            frequency = measure.frequency(runs[band, code][0])
            print(f"* no mismatch, band {band} code {code}: {frequency / 1e9:.4f} GHz")
            return frequency

        band, code, frequency = nominal_setting(frequency_at, table)
        rising, falling, folder, supply = runs[band, code]
        late = NOMINAL_STOP - WINDOW
        # The feedback divider's first stage alternates the ring period by
        # about 0.7%, so the decay is read on periods of two cycles.
        decayed = 2 * measure.decayed_cycle(rising[::2], DECAY)
        ahead = int((rising < late).sum()) - 1
        if decayed > ahead:
            raise BenchError(f"the run without mismatch settled at cycle {decayed} of its window, after the "
                             f"{ahead} cycles ahead of the duty's")
        print(f"* no mismatch: period steady from cycle {decayed} of the last {NOMINAL_WINDOW * 1e9:.1f} ns, "
              f"duty over its last {round(WINDOW * TARGET)} cycles")
        cycles = measure.cycle_duties(rising[rising >= late], falling[falling >= late])
        power = supply_power(corner, supply, rising[rising >= late])
        state = matching.last_point(folder / "state.raw")
        print(f"* no mismatch, band {band} code {code}: {frequency / 1e9:.4f} GHz, duty "
              f"{statistics.fmean(cycles):.3f}% (cycles {' '.join(f'{duty:.2f}' for duty in cycles)}), "
              f"supply {power * 1e3:.3f} mW")

        # the same retuned to 5 GHz for the power
        tuned_band, tuned_code, tuned = band, code, frequency
        for step in range(1, POWER_STEPS + 1):
            if abs(tuned / TARGET - 1.0) <= POWER_TOLERANCE:
                break
            tuned_band, tuned_code = decks.retuned(table, tuned, tuned_band, tuned_code, TARGET)
            tuned, tuned_cycles, _, power = simulate(corner, netlist, tuned_band, tuned_code, None, SEED_STOP,
                                                     state, label=f"retuned{step}")
            print(f"* no mismatch retuned, band {tuned_band} code {tuned_code}: {tuned / 1e9:.4f} GHz, duty "
                  f"{statistics.fmean(tuned_cycles):.3f}%, supply {power * 1e3:.3f} mW")

        # each seed retuned to 5 GHz, on idle cores where there are any
        _, nominal_tail = slow_blocks(corner, netlist, band, code, None, corner.folder / "duty" / "nominal_start")
        print(f"* no mismatch, band {band} code {code}: tail {nominal_tail * 1e3:.4f} mA in the slow blocks' "
              f"operating point")
        queued = [spare.submit(seed_run, corner, netlist, table, band, code, seed, state, nominal_tail, frequency)
                  for seed in SEEDS]
        duties = []
        for seed, task in zip(SEEDS, queued):
            first, seed_band, seed_code, frequency, cycles, cpu = spare.result(task)
            duties.append(statistics.fmean(cycles))
            print(f"* seed {seed:2d}: {first / 1e9:.3f} GHz at the lock code, band {seed_band} code {seed_code}: "
                  f"{frequency / 1e9:.3f} GHz, duty {duties[-1]:.3f}% "
                  f"(cycles {' '.join(f'{duty:.2f}' for duty in cycles)}), {cpu:.1f} s CPU")
        print(f"* mean {statistics.fmean(duties):.3f}%, sigma {statistics.stdev(duties):.3f}%")
        worst = measure.furthest_from(duties, 50.0)
        print(f"* worst seed {SEEDS[duties.index(worst)]}, furthest from 50% with its sign")
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"* ngspice CPU {cpu.ru_utime + cpu.ru_stime:.1f} s")
        print(f"duty_pct = {worst:.3f}")
        print(f"* supply power at {tuned / 1e9:.4f} GHz without mismatch")
        print(f"power_mw = {power * 1e3:.4f}")
    except (BenchError, measure.MeasureError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
