<!-- ---------------------------------------------------------------------------
  README.md  Hybrid-PLL clock generator on ASAP7
---------------------------------------------------------------------------- -->

# fenhybrid-clockgen

A hybrid-PLL clock generator IP on ASAP7 at 0.7 V. It multiplies a 250 MHz
reference to 2.5 to 5.0 GHz in 250 MHz steps (N = 10 to 20) and divides the
result by 1, 2, 4 or 8 at its output. The proportional path is analog (tristate
PFD, charge pump, 2 kOhm with a 250 fF ripple capacitor, fine transconductor).
The integral path is digital: a sense-amplifier bang-bang detector feeds an
accumulator with a first-order delta-sigma, which drives a current DAC into the
tail of a banded four-stage pseudo-differential ring. A TSPC divider closes the
loop. The design is pre-layout, on the kit's predictive models.

```
 ref ─┬─► PFD ─► charge pump ─► R ∥ Cripple ─► vprop ─┐
      │    ▲         ▲ icp_code                      ▼
      │    │         │                      fine transconductor
      ├─► BBPD ─► accumulator + ΔΣ ─► current DAC ─► ring tail ─► 4-stage ring ─┬─► output divider ─► buffer ─► clk_out
      │    ▲          (logic, ref clock)                ▲ band[4:0]              │
      │    └──────────── fb ◄── TSPC divider ÷N ◄───────┼────────────────────────┘
      └─► logic: sequencer, band search, lock detection, registers
```

## Results

The figures below are from the schematic (pre-layout transistor netlists with
estimated wire loads) unless the model is named. "Sign-off run" is `signoff
run` inside `.ci/run` on a clean clone of commit 0685342, with an empty HOME.
Model figures come from the loop model and the real-number model on the
parameters that the blocks bench fitted at each corner. Random jitter is an
estimate from simulated sensitivities and device noise, not a simulated
jitter. The full listing, with every run, is in doc/datasheet.rst.

| Quantity | tt | ss | ff | Limit | Source (sign-off run) |
|---|---|---|---|---|---|
| Lowest band at code 0 | 1.480 GHz | 1.302 GHz | 1.878 GHz | at most 2.5 GHz | tuning bench |
| Highest band at code 1023 | 9.261 GHz | 8.932 GHz | 9.828 GHz | at least 5.0 GHz | same |
| Least band overlap | 14.48% | 14.08% | 14.71% | at least 5% | same |
| Lock from cold start, worst N (model) | 18.60 us | 18.40 us | 18.63 us | at most 20 us | blocks bench |
| Closed-loop bandwidth over N (model) | 3.66 to 8.66 MHz | 4.11 to 8.13 MHz | 3.90 to 8.65 MHz | 1.5 to 12 MHz | same |
| Closed-loop peaking, worst N (model) | 0.52 dB | 0.62 dB | 0.45 dB | at most 1.5 dB | same |
| Random jitter at 5 GHz, 12 kHz to 80 MHz (estimate) | 2.73 ps |  |  | at most 4 ps | same |
| Phase error once the accumulator has stopped, transistor loop | 6.51 ps | 7.26 ps | 4.17 ps | at most 25 ps | loop bench settling run |
| Model against transistors on a phase step | 7.76% | 5.36% | 3.11% | at most 20% | same |
| Reference spur at 5 GHz | -51.65 dBc | -56.24 dBc | -50.95 dBc | at most -35 dBc | loop bench transistor run |
| Power at 5 GHz, analog supply | 2.11 mW |  |  | at most 20 mW | same |
| Static phase error under mismatch, worst of 20 seeds | 5.02 ps | 6.66 ps | 5.02 ps | at most 15 ps | detector bench |
| Output duty at divide-by-1 under mismatch, worst of 20 seeds | 49.03% | 48.60% | 51.45% | 47 to 53% | duty bench |
| DAC 15 to 16 step under mismatch, worst of 20 seeds | 3.13 LSB | 2.56 LSB | 3.88 LSB | at most 4 LSB | blocks bench |
| Output periods with a wrong count at ratios 1 to 8 | 0 | 0 | 0 | 0 | ratios bench |
| Logic bench failures, unknown outputs through start-up | 0, 0 | | | 0, 0 | logic and logic_reset benches |
| Routed logic: setup slack, hold slack, violations | +0.148 ns, +0.0176 ns, 0 | | | at least 0, at least 0, 0 | flow bench |

The output ratios and the planted fault on the fine transconductor are below.

| Quantity | Result | Limit | Source and run |
|---|---|---|---|
| Output at divide-by-1, 2, 4 and 8, ring at 5 and 2.5 GHz, 20 fF, no mismatch | every output period holds exactly the selected count of ring cycles; duty 49.36 to 50.46%; 20 to 80% rise / fall 9.0 / 10.6 ps at tt, 13.3 / 14.7 ps at ss, 6.3 / 7.8 ps at ff; divide-by-8 of 2.5 GHz 309.6 to 311.2 MHz | output_ratio_count: none off | ratios bench at tt, ss and ff, 5 GHz in the sign-off run of 913f5aa and 2.5 GHz from `make ratios` at 913f5aa, doc/datasheet.rst 4.8 |
| Fine transconductor inputs swapped (planted fault) | Kv_fine -1.88 per volt, loop model unstable at every N, no lock within 100 us at N = 10 (model) | cold_start_lock fails | blocks bench on a patched copy at tt, 75446ee |
| Temperature ramp -40 to 110 C and back twice with drift tracking, N = 18 (model) | 2 band steps to slower and 3 to faster bands, lock held, 19.38 ps at most at the detector | no loss of lock, within 25 ps | logic bench case temperature_ramp_n18, sign-off run |
| Phase disturbance of a drift-tracking band step while locked, N = 20 (model) | 17.41 ps at tt, 220.69 ps at ss, 10.44 ps at ff | at most 20 ps (stretch) | blocks bench model run, sign-off run |

The wire study doubles every estimated wire load (0.15 to 0.3 fF on every
local net). The table below gives the rows it moves, from the same sign-off
run, and the supply power of the ring and output path at 5 GHz from the duty
bench in the same run.

| Quantity, default / doubled load | tt | ss | ff |
|---|---|---|---|
| Highest band at code 1023 | 9.261 / 9.110 GHz | 8.932 / 8.783 GHz | 9.828 / 9.676 GHz |
| Least band overlap | 14.48 / 14.65% | 14.08 / 14.16% | 14.71 / 14.97% |
| Static phase error, worst seed | 5.02 / 6.15 ps | 6.66 / 7.99 ps | 5.02 / 3.79 ps |
| Output duty, worst seed | 49.03 / 49.04% | 48.60 / 46.89% (under 47%, listed) | 51.45 / 51.64% |
| Ring and output path power at 5 GHz, no mismatch | 2.023 / 2.036 mW | 1.942 / 1.962 mW | 2.345 / 2.379 mW |

At ss with the doubled wire load the worst duty seed reads 46.89%, under the
47% limit. It is listed in signoff/pending (design note 7.43).

The sign-off run leaves its table in build/signoff/clockgen/spec/table.md.

## Use

The machine provides the EDA tools: `signoff`, the sign-off command, with
ngspice 45 (BSIM-CMG through OSDI), xschem, Icarus Verilog, Yosys, the ASAP7
kit under `$PDK_ROOT` and a Python 3.11 with pip as `python3`. The one
prerequisite that the Makefile can't install is GNU make itself, which
`.ci/run` installs with `apt-get install make`. The loop bench runs the
integral path in ngspice through d_cosim, so `make` and `make test` need
ngspice's ivlng.so and ivlng.vpi under /usr/local/lib/ngspice, or in the
folder that `NGSPICE_LIBRARY` names.

The Python packages are pinned in requirements.txt (pytest, numpy and
matplotlib). Every target that starts Python first installs those that
`python3` can't import into build/python with `pip --target`, and never into
the system or the user site. The Makefile exports build/python on PYTHONPATH
and sets MPLCONFIGDIR to build/matplotlib, so the folder reaches pytest, the
plot scripts and the benches that signoff starts as `python3`. The wheels
suit one Python, so `PYTHON`, when set, must be the Python that `python3`
gives on PATH.

The three commands below are the ones normally used. Their times are wall
times.

| Command | What it does | Time |
|---|---|---|
| `make` | Installs the missing Python packages, netlists the xschem leaves (adding one cwire capacitor to every local net), builds the logic for d_cosim and runs the loop bench at tt | 34.6 minutes on one core, measured on a fresh clone of 31e1e04 with its netlists and packages in place |
| `make unit rtl-test synth-check` | The quick check: pytest on tests/, the logic testbenches in Icarus and the Yosys synthesis check | 6.3 minutes on one core, measured on a fresh clone of 31e1e04, plus 12 s where the packages are installed |
| `make test` | What `.ci/run` calls: the quick check and the whole sign-off, `signoff run signoff/clockgen.toml` | 4,822 s (80.4 minutes) in `.ci/run` on a clean clone of 0685342 on 8 idle cores |

Every target of the Makefile is listed below.

| Target | What it does |
|---|---|
| `all` | The default of `make`: `netlist`, `cosim` and `loop` |
| `python-packages` | Installs the packages of requirements.txt that `python3` can't import into build/python |
| `netlist` | Netlists every xschem leaf into build/netlist, with one cwire capacitor on every local net |
| `cosim` | Builds the Icarus image of the integral path that d_cosim loads |
| `unit` | pytest on tests/, after `netlist` because tests/test_wire_load.py reads the leaves |
| `rtl-test` | The logic testbenches of tests/rtl/ in Icarus |
| `synth-check` | Yosys with read_slang on rtl/, which fails on an unresolved module, a multiple driver or a latch |
| `loop` | The loop bench at tt |
| `loop-long` | The loop bench with the longer transistor run at `CORNER` (tt by default), which does not fit the CI time |
| `blocks-decks` | The blocks bench at `CORNER` (tt by default), every deck of benches/blocks/ and the loop model after them |
| `logic-bench` | The logic bench around the real-number model |
| `tuning` | The tuning bench at tt, ss and ff |
| `ratios` | The output at every ratio at tt, ss and ff. `RATIOS_CLOCK_GHZ=2.5` runs the ring at 2.5 GHz, which CI leaves out |
| `start-check` | The loop deck's start from the slow blocks' operating point with 2 fF on a new port, at tt, ss and ff, with the tail drift over the settled cycles (design note 7.32) |
| `model-parameters` | The blocks bench at tt, ss and ff on a clean tree, then model/parameters/*.json from its figures |
| `noise` | The random jitter estimate at tt and its phase noise plot |
| `crossings` | Each block's shortest bench at the four corner crossings, four runs at a time, and their table in doc/crossings.rst (one part alone with `CROSSINGS=ss_cold BENCHES=duty`) |
| `crossings-table` | The table of doc/crossings.rst from the crossing folders present |
| `flow` | The logic through the stock OpenROAD flow for ASAP7 in build/flow, timed at the slow and fast corners, about 12 minutes of CPU on four threads |
| `layout-plot` | The plot of the routed layout that `flow` left |
| `plots` | The datasheet plots in doc/plots/ from the tt bench folders of a sign-off run |
| `signoff` | The whole sign-off, `signoff run signoff/clockgen.toml` |
| `test` | `unit`, `rtl-test`, `synth-check` and `signoff` |
| `clean` | Removes build/, the installed Python packages included |

CI time of the last clean-clone run: 4,822 s for `.ci/run` on a clean clone of
commit 0685342 with an empty HOME on this machine's 8 cores (spec check
3,222 s, planted faults 1,237 s). That run ended in SIGNOFF FAIL on one row,
duty_cycle_doubled_wire (46.89% at ss, doc/design_notes.rst 7.43), which is
now listed in signoff/pending, and every planted fault was caught. The target
is 45 minutes (2,700 s), which signoff/pending lists (ci_time).

Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand
in signoff/pending the run ends in `SIGNOFF OPEN`.

## Layout

The folders of the repository are listed below.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells and the ASAP7 device symbols (symbols/) |
| spice/ | hand-written levels above the leaves |
| rtl/ | SystemVerilog logic |
| flow/ | OpenROAD flow script of the logic, its ORFS configuration and SDC |
| model/ | loop model, noise budget, real-number model and its parameter files (parameters/) |
| benches/ | command benches and measurements, block decks (blocks/), behavioural stand-ins that are not part of the product (behavioural/), the d_cosim wrapper of the integral path (cosim/) |
| tests/ | measurement and model tests, test inputs (cases/), logic testbenches (rtl/), planted faults (faults/) |
| signoff/ | sign-off configuration, the locked limits, the noise design runs and the pending list |
| doc/ | datasheet, design review, design notes, plots and their scripts (plots/) |
| tools/ | netlisting, d_cosim build and synthesis check scripts |
| .ci/ | the CI script |
