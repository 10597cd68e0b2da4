# knight-drive

knight-drive is a DC-coupled linear driver channel for an electroabsorption-modulated laser (EAM), built in IHP SG13G2 for 28 GBd PAM4 on an optical I/O chiplet. It takes a differential signal from a 50 Ω source and drives the EAM anode single-ended through a bond wire. The output stage is a breakdown-voltage doubler: an auxiliary pair drives the cascode bases in phase with the main pair, so that the output swing is shared between two stacked npn13G2 devices. The front end runs from 2.5 V (VCC_FE), the output stage from 3.3 V (VCC_OUT), and a DC production test path reads the gain and level linearity at a test pin.

```
             VCC_FE                                                      VCC_OUT        EAM_BIAS
               |                                                            |              |
INP/INN --> input_buffer --> level_shifter --> vga --> bvd_core + output_network --> OUTP --- bond wire --> EAM
            50 ohm rsil,     R||C, tracking    HBT pair, RE,   main pair, cascodes,     |
            emitter          sink              triode MOS,     aux pair, keep-alive,    OUTN (pad only)
            followers                          varactor,       30 ohm back-term,
                                               400 pH peaking  12 ohm damping, VA
bias (delta-VBE and VBE/R reference with start-up, PMOS mirrors) --> every block
test_block: 2-bit DAC --> INP/INN nodes, 1/4 tap <-- OUTP, PMOS follower --> TEST
sequencer (SystemVerilog, VDD_DIG) --> test_block translators
```

## Results

The figures below come from the CI run of commit 7d00ea3 (`.ci/run` in a fresh clone with an empty HOME and only PATH set, 2026-12-20, 1379 s),
copied from its specification table and its per-corner values (`build/signoff/eam_driver/spec/table.md` and
`values.csv`). The output-stage core is the extracted layout in every channel bench, and every other block is
schematic (the sign-off report labels these figures "on the schematic", because six blocks are). The two model rows
are from the Verilog-A model, fitted in the same run to those transistors at each corner. The verdict of that run
was SIGNOFF OPEN for the channel: every unmet row stands in `signoff/pending`, and nothing is signed off yet. The
drawn core's own configuration (`signoff/bvd_core.toml`) gave SIGNOFF PASS. The datasheet
carries the same figures.

| Row | Limit | Typical | Worst (corner) | Status |
|---|---|---|---|---|
| Bandwidth at maximum gain, against the 1 MHz gain | at least 18 GHz (extracted core) | 42.3 GHz | 20.0 GHz (ss_hot) | met |
| Stretch: the same bandwidth | at least 25 GHz | 42.3 GHz | 20.0 GHz (ss_hot) | missed at ss_cold and ss_hot, gates nothing |
| Swing at 1 dB compression, 10 mA, VCC_OUT 3.135 V | at least 1.0 Vpp | 1.32 Vpp | 1.29 Vpp (ss_hot) | met |
| Peak VCE of the output stage, overdriven, VCC_OUT 3.465 V | at most 1.6 V | 1.560 V | 1.585 V (ss_cold) | met |
| Rejection of VCC_FE ripple, DC to 1 GHz | at least 30 dB | 19.4 dB | 17.1 dB (ss_cold) | open, worst at 1 GHz |
| Level step at the test pin against the output step, 20 mismatch samples | at most 5% | | 0.99% (ss_hot) | met |
| Ratio of level mismatch, PRBS13Q, 750 mVpp, 10 mA, on the model | at least 0.95 | 0.969 | 0.956 (ss_hot) | met (model) |
| Model bandwidth against the transistors | at most 10% | 0.19% | 0.19% (tt) | met (model) |
| Power from all rails, photocurrent excluded | at most 450 mW | 311 mW | | met |
| Smallest PAM4 eye at the EAM, 750 mVpp, 10 mA (typical row) | at least 150 mV | 209 mV | | met |
| Smallest PAM4 eye at the EAM, every corner | at least 150 mV | 209 mV | 191 mV (ss_hot) | met |
| Bias start-up, ramps in both orders and a zero-current start | 0.95 to 1.05 | 1.000 | 0.9998 (ss_hot) | met |
| Sequencer self-checking bench around the model, failures | 0 | 0 | | met |
| Sequencer outputs unknown after reset (Icarus) | 0 | 0 | | met |
| Sequencer in the stock flow: route violations, worst setup and hold slack | 0, at least 0 ns | 0, 14.23 ns, 0.136 ns | | met |
| TEST at each strobe against its settled value (project row) | at most 1% | 0.004% | 0.007% (ff_hot) | met |
| Eye with VDD_DIG at 0 V (project row) | at least 150 mV | 209 mV | 191 mV (ss_hot) | met |
| Level steps at VDD_DIG 1.08 V and VCC_FE 2.625 V (project row) | at most 5% | 0.73% | 0.81% (ss_hot) | met |
| Level steps with 50 ohm sources on the inputs (project row) | at most 5% | 0.74% | 0.86% (ss_hot) | met |
| Gain from the source EMF to the EAM at 1 GHz (project row) | at least -0.56 dB | 2.78 dB | 2.18 dB (ss_hot) | met |
| PAM4 outer levels at the EAM, set by the bench (project row) | 0.73 to 0.77 Vpp | 0.761 Vpp | 0.746 Vpp (ss_hot) | met |
| Ratio of level mismatch of the PAM4 run on the transistors (project row) | at least 0.96 | 0.846 | 0.840 (ff_hot) | open |
| Base-collector voltage of the signal path at rest, VCC_OUT 3.135 V (project row) | at most 0 V | | -0.027 V (ss_cold) | met |
| VCE of the tail and sink HBTs at rest, VCC_OUT 3.135 V (project row) | at least 0.35 V | | 0.374 V (ff_cold) | met |
| Peak VCE of every HBT of the channel, held and overdriven (project row) | at most 1.6 V | 1.665 V | 1.733 V (ff_cold) | open: VGA pair |
| Collector current of one emitter stripe, held input (project row) | at most 3 mA | 2.64 mA | 2.97 mA (ff_hot) | met |

At tt the response sags to -2.74 dB near 30 GHz and recovers before it falls, so its -3 dB point is 42.3 GHz
(the datasheet shows the curve). The drawn core alone (`signoff/bvd_core.toml`, same run): DRC clean, LVS matched,
area 5282 µm², and a peak VCE of 1.598 V (ss_cold, at most 1.6 V) on the extracted core with the output network as
schematic. The four planted faults are each caught: the layout fault by LVS, the start-up fault by the startup
row, the narrow tail resistor by the model's rlm_model row, and the early strobe by the seq_bench row.

At the typical corner the gain from the source EMF to the EAM is 3.6 dB at 1 MHz, and the PAM4 bench sets
280 mVppd at the source for 761 mVpp at the EAM. The crossed corners (`make crossed`, outside CI) and what failed
there are listed in the design review findings, section Crossed corners, run on the same netlist.

![PAM4 eye at the typical corner](doc/plots/pam4_eye_tt.png)

The eye plot and the datasheet's curves were made by `make datasheet-plots` from the run folders of the same run.

## Set-up and use

The project needs the `signoff` command, which is installed on the project's machines and is not part of this repository. `signoff run` is the project's sign-off, and only a run whose last line reads SIGNOFF PASS is signed off. It also needs ngspice with XSPICE, Icarus Verilog, OpenVAF, Magic, KLayout, Yosys and OpenROAD with the kit's stock flow (OpenROAD-flow-scripts in `$FLOW_HOME`), as on those machines. The two commands below install the Python packages from Debian (numpy, scipy, matplotlib and pytest) when they are missing, so they do all the set-up on a fresh machine.

Run the main job, the PAM4 bench at the typical corner, which prints its figures and writes `build/pam4_eye_tt.png`:

    make pam4

Run the tests of the measurement code:

    make test

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs. `signoff sim signoff/eam_driver.toml BENCH --corner tt` runs one bench at one corner while you design.

The output core is also drawn: `make layout` writes `build/layout/bvd_core.gds` with Magic from the kit's device generators, and `signoff run signoff/bvd_core.toml` checks it (DRC, LVS, extraction and the core's peak-VCE row on the extracted layout). The note BVD core layout describes it.

The Verilog-A model (`model/eam_driver.va`) has no fixed parameters. The `model` bench fits it to transistor runs at each corner, writes the fitted card into that run's folder and runs it: `signoff sim signoff/eam_driver.toml model --corner tt` prints the model's bandwidth error and its ratio of level mismatch on PRBS13Q. The sequencer has three benches: `seq_bench` (the self-checking bench around the model, in Icarus through `d_cosim`), `seq_reset` (the reset test) and `seq_flow` (the kit's stock OpenROAD flow, configured in `flow/sequencer/`).

`make datasheet-plots RUN=<folder of a signoff run>` draws the datasheet's curves into `doc/plots/` from the run folders of a whole `signoff run signoff/eam_driver.toml` (by default `build/signoff/eam_driver`). The layout picture comes from `make layout-plot`.

`make crossed` runs the shortest bench of each block once at the crossed corners of process, supplies, temperature and passives (`sweeps/crossed.toml`) and writes one line a bench and corner to `build/crossed/summary.txt`. It is not part of CI.

## CI

`.ci/run` is what CI runs. It installs the packages, builds the sequencer, the layout, the stimulus and the HBT list, runs `signoff run` on both configurations side by side, and runs the tests. It must finish within 25 minutes wall and 160 CPU-minutes on 8 cores (150 are aimed for), so that a 2-core machine finishes within CI's 120 minutes. Its last lines give its wall time and its CPU time, and before them the time of each bench summed over its runs, beside the bench's budget. The time of a run is taken from its folder under `build/signoff/`, from the command line that signoff writes first to the last file that the run writes. Every run holds one thread, so on a machine with a free core this is the run's CPU time. The budgets gate nothing, and the rest of the CI is its CPU time less the runs'.

| Bench | Runs in CI | Measured (min) | Budget (CPU-min) |
|---|---|---|---|
| levels | 210 | 34.9 and 38.3 | 33 |
| vce | 15 | 20.2 | 18 |
| psrr | 5 | 15.7 | 14 |
| testmode | 5 | 14.5 | 13 |
| pam4 | 5 | 12.4 | 11 |
| model | 5 | 8.6 | 17.5 |
| model (faults) | 5 | 8.6, estimated | 7.5 |
| startup | 5 | 8.5 | 7.5 |
| startup (faults) | 5 | 8.5, estimated | 7.5 |
| core_vce | 10 | 5.3 | 5 |
| seq_flow | 1 | 2.9 | 2.5 |
| no_logic_supply | 5 | 2.5 | 2.5 |
| swing | 5 | 2.0 | 2 |
| seq_bench | 1 | 1.8 | 1.5 |
| seq_bench (faults) | 1 | 1.8, estimated | 1.5 |
| ac | 5 | 1.2 | 1 |
| headroom | 10 | 0.8 | 0.5 |
| power | 1 | 0.5 | 0.5 |
| seq_reset | 1 | 0.0 | 0.5 |
| rest of the CI | | about 3, estimated | 3 |
| total | | 157 | 149.5 |

The levels bench was run twice at every condition of its rows (the second time with its final truncation error, under a heavier load), no_logic_supply once, and every other bench at tt, with its figure multiplied by the runs of its rows in CI. A fault reruns the row that it must fail at every corner, so its runs were taken as equal to that row's and were not run. The rest of the CI (building, extraction, DRC and LVS of the core, the faults' copies and the tests) was estimated from `make layout` (0.3 CPU-minutes), `make test` (0.2) and the extraction logs. The runs were measured with the commands below on commit d0c1b9d, the levels bench on 6875b16 and 00c9501, on a machine shared with other jobs (load 7 to 12 on its 8 cores, and 17% steal time in a sample of `/proc/stat`). There the CPU time of the `signoff sim` of all benches at tt was 0.9 of its runs' summed time, so each budget is 0.9 of the measured time (of the mean of the two for levels), rounded. The model's budget adds 10 CPU-minutes for the transistor PAM4 run that the model bench is gaining (about 2 CPU-minutes a corner). Its fault reruns the whole model bench at five corners and would add as much again, which the budget leaves out: it would take the total to about 160.

    signoff sim signoff/eam_driver.toml ac psrr swing vce headroom testmode pam4 power startup model seq_reset seq_flow seq_bench --corner tt -j 3 --out build/bench_tt
    signoff sim signoff/eam_driver.toml levels -j 3 --out build/levels_full
    signoff sim signoff/eam_driver.toml levels -j 3 --out build/levels_full2
    signoff sim signoff/eam_driver.toml no_logic_supply -j 3 --out build/nologic_2
    signoff sim signoff/bvd_core.toml core_vce --corner tt --out build/core_tt
    python3 -m measure.run_times build/bench_tt build/levels_full2 build/nologic_2 build/core_tt

On the same machine a levels run now takes 6 to 11 s, where the DC sweep that it replaces took 14 to 31 s (20 runs of each at tt and ss_cold, three at a time). Design failures, section Levels bench restarted gmin stepping at each code, compares their figures.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `channel.spice`, which wires them |
| `benches/` | ngspice testbenches, one a row group, their shared fixture and loads, the model's transistor and model decks, and the sequencer's reset test and flow script |
| `measure/` | measurement code (eye, level mismatch, compression, bandwidth), the model's fits and bench, the sequencer checks, the bench post scripts and the datasheet plots |
| `model/` | the Verilog-A model of the channel |
| `rtl/` | the test sequencer |
| `flow/` | the sequencer's configuration for the kit's stock OpenROAD flow |
| `layout/` | the Magic script that draws the output core, and its KLayout helpers |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `sweeps/` | the crossed-corner configuration that `make crossed` runs outside CI |
| `doc/` | the datasheet, the production test procedure, block notes, the design-review table and the design failures |
| `tests/` | tests of the measurement and fitting code, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
