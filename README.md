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

The figures below come from the CI run of commit 0177477 (`.ci/run` in a fresh clone with an empty HOME and only PATH set, 2026-12-21, 823 s wall and 88.4 CPU-minutes on 8 cores), copied from its specification table and its per-corner values (`build/signoff/eam_driver/spec/table.md` and `values.csv`). The output-stage core is the extracted layout in every channel bench, and every other block is schematic (the sign-off report labels these figures "on the schematic", because six blocks are). The model rows are from the Verilog-A model, fitted in the same run to those transistors at each corner. The verdict of that run was SIGNOFF OPEN for the channel, with 30 of 33 rows met: the three unmet rows stand in `signoff/pending`, and nothing is signed off yet. The drawn core's own configuration (`signoff/bvd_core.toml`) gave SIGNOFF PASS. The datasheet carries the same figures. The commits after 0177477 change documents and plots only and were not run through CI.

| Row | Limit | Typical | Worst (corner) | Status |
|---|---|---|---|---|
| Bandwidth at maximum gain, against the 1 MHz gain | at least 18 GHz (extracted core) | 42.9 GHz | 20.7 GHz (ss_hot) | met |
| Stretch: the same bandwidth | at least 25 GHz | 42.9 GHz | 20.7 GHz (ss_hot) | missed at ss_cold and ss_hot, gates nothing |
| Swing at 1 dB compression, 10 mA, VCC_OUT 3.135 V | at least 1.0 Vpp | 1.32 Vpp | 1.29 Vpp (ss_hot) | met |
| Peak VCE of the output stage, overdriven, VCC_OUT 3.465 V | at most 1.6 V | 1.573 V | 1.595 V (ss_cold) | met |
| Rejection of VCC_FE ripple, DC to 1 GHz | at least 30 dB | 33.0 dB | 32.3 dB (ff_hot) | met, worst at 50 MHz |
| Level step at the test pin against the output step, 20 mismatch samples | at most 5% | | 1.00% (ss_hot) | met |
| Ratio of level mismatch, PRBS13Q, 750 mVpp, 10 mA, on the model | at least 0.95 | 0.937 | 0.932 (ff_hot) | open |
| Model bandwidth against the transistors | at most 10% | 0.07% | 0.71% (ss_hot) | met (model) |
| Power from all rails, photocurrent excluded | at most 450 mW | 313 mW | | met |
| Smallest PAM4 eye at the EAM, 750 mVpp, 10 mA (typical row) | at least 150 mV | 220 mV | | met |
| Smallest PAM4 eye at the EAM, every corner | at least 150 mV | 220 mV | 217 mV (ff_cold) | met |
| Bias start-up, ramps in both orders and a zero-current start | 0.95 to 1.05 | 0.999 | 0.975 (ss_cold) | met |
| Sequencer self-checking bench around the model, failures | 0 | 0 | | met |
| Sequencer outputs unknown after reset (Icarus) | 0 | 0 | | met |
| Sequencer in the stock flow: route violations, worst setup and hold slack | 0, at least 0 ns | 0, 14.23 ns, 0.136 ns | | met |
| TEST at each strobe against its settled value (project row) | at most 1% | 0.010% | 0.019% (ss_cold) | met |
| EAM levels with VDD_DIG at 0 V against the corner's VDD_DIG (project row) | at most 1% of a step | | 0.0001% (ss_hot) | met |
| TEST with VDD_DIG at 0 V (project row) | at most 10 mV | | 0.063 mV (ff_hot) | met |
| Level steps at VDD_DIG 1.08 V and VCC_FE 2.625 V (project row) | at most 5% | | 0.81% (ss_hot) | met |
| Level steps with 50 ohm sources on the inputs (project row) | at most 5% | | 0.86% (ss_hot) | met |
| Gain from the source EMF to the EAM at 1 GHz (project row) | at least -0.56 dB | 2.78 dB | 2.18 dB (ss_hot) | met |
| PAM4 outer levels at the EAM, set by the bench (project row) | 0.73 to 0.77 Vpp | 0.763 Vpp | 0.748 Vpp (ss_hot) | met |
| Ratio of level mismatch of the PAM4 run on the transistors (project row) | at least 0.96 | 0.915 | 0.908 (ff_hot) | open |
| Base-collector forward voltage of the output stage in the PAM4 run, 10 mA (project row) | at most 0.25 V | 0.164 V | 0.213 V (ss_cold) | met |
| The same in a short PAM4 run at 0 mA (project row) | at most 0.30 V | 0.223 V | 0.245 V (ff_cold) | met |
| Base-collector voltage of the signal path at rest, VCC_OUT 3.135 V (project row) | at most 0 V | | -0.025 V (ff_hot) | met |
| VCE of the tail and sink HBTs at rest, VCC_OUT 3.135 V (project row) | at least 0.35 V | | 0.374 V (ff_cold) | met |
| Peak VCE of every HBT of the channel, held and overdriven (project row) | at most 1.6 V | 1.729 V | 1.785 V (ff_cold) | open: VGA pair |
| Collector current of one emitter stripe, held input (project row) | at most 3 mA | 2.64 mA | 2.97 mA (ff_hot) | met |
| Model's ratio of level mismatch less the transistors', short PAM4 pattern (project row) | -0.02 to +0.02 | +0.018 | -0.005 (ss_hot) to +0.018 (tt) | met (model) |
| Model's smallest PRBS13Q eye (project row) | at least 150 mV | 187 mV | 174 mV (ff_hot) | met (model) |

The output stack was re-planned after the landed channel (see the BVD core note). The landed channel's short top PAM4 step came from 2 pF on the main emitters' centre tap, which also carried VCC_FE ripple into the output at 1 GHz. That capacitor is now 0.3 pF to ground, OUTN's back-termination is 15 ohm, and three measures keep VCC_FE off the output: a zero on the VGA's bleed law, 100 pF on the node above the VGA's loads, and a filter on the tail mirror's gate. The ratio of level mismatch rose from 0.840 to 0.908 at its worst corner but is still short of 0.95 on the model and 0.96 on the transistors, and the model now follows the transistors' PAM4 compression (within 0.018 at every corner), so rlm_model is open. At 0 mA the ratio is 0.913 to 0.953 (`rlm_dark` of the pam4 bench).

The vce bench drives bursts of 2, 4 and 10 UI at 28 GBd out of settled holds of both polarities and back, besides the held sweep, the square wave and PAM4. Such a burst took the OUTN main device to 1.614 V at ff_hot (`signoff sim` of the vce bench on the netlist of dd8def5, extracted core) before OUTN's cascode base was set 30 mV below OUTP's (a 4.3 kohm from CASBN to ground) and VA 12 mV lower. The output stage now peaks at 1.595 V, and the OUTP side keeps only about 5 mV to the limit at ss_cold and ff_hot (BVD core note, section Peak VCE and stripe current).

At tt the response sags to -2.6 dB near 30 GHz and recovers before it falls, so its -3 dB point is 42.9 GHz (the datasheet shows the curve). The drawn core alone (`signoff/bvd_core.toml`, same run): DRC clean, LVS matched, area 5282 µm², and a peak VCE of 1.589 V (ss_cold, at most 1.6 V) on the extracted core with the output network as schematic, driven with the same bursts. The core's layout is unchanged. The four planted faults are each caught: the layout fault by LVS, the start-up fault by the startup row, the narrow tail resistor by the rlm_agreement row (-0.033 at ss_cold and -0.028 at ss_hot), and the early strobe by the seq_bench row.

At the typical corner the gain from the source EMF to the EAM is 3.6 dB at 1 MHz. The crossed corners (`make crossed`, outside CI) were run on commit 527ee2e, and what failed there is listed in the design review findings, section Crossed corners.

![PAM4 eye at the typical corner](doc/plots/pam4_eye_tt.png)

The eye plot and the datasheet's curves were made by `make datasheet-plots` from the run folders of the same CI run.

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

| Bench | Runs in CI | CPU-min in the CI run | Budget (CPU-min) |
|---|---|---|---|
| vce | 15 | 30.7 | 34 |
| core_vce | 10 | 15.7 | 7 |
| levels | 210 | 13.6 | 28 |
| pam4 | 5 | 7.1 | 14.5 |
| model (faults) | 5 | 5.8 | 10 |
| psrr | 5 | 5.8 | 12.5 |
| model | 5 | 5.3 | 11 |
| startup | 5 | 4.3 | 8 |
| testmode | 5 | 3.9 | 8 |
| startup (faults) | 5 | 3.9 | 7.5 |
| swing | 5 | 2.1 | 3.5 |
| seq_flow | 1 | 1.3 | 2 |
| ac | 5 | 1.2 | 2 |
| no_logic_supply | 5 | 1.2 | 2 |
| seq_bench | 1 | 0.7 | 1.5 |
| seq_bench (faults) | 1 | 0.6 | 1.5 |
| headroom | 10 | 0.3 | 0.5 |
| power | 1 | 0.2 | 0.5 |
| seq_reset | 1 | 0.0 | 0.5 |
| rest of the CI | | -15.1 | 3 |
| total | 300 | 88.4 | 157.5 |

The figures are the CI run of commit 0177477 (823 s wall, 88.4 CPU-minutes on 8 cores), as `.ci/run` printed them. A run's time is its wall time from its folder, so where runs shared cores their sum exceeds the CPU time that `.ci/run` reads from `/proc`, and the rest of the CI comes out negative. The budgets were set from the earlier CI run of commit 13de9c3 (1217 s wall, 129.8 CPU-minutes, on a slower machine) with some room on each bench. The vce budget was raised from 26 to 34 for the bursts out of both holds, so the budgets add up to 157.5 CPU-minutes, above the 150 aimed for. core_vce took 15.7 against its budget of 7, because its bursts run 8 ns in steps of 0.5 ps where its single swap ran 3 ns, and its budget was not raised. The CPU time depends on the machine: the run of 13de9c3 took 129.8 CPU-minutes for less work, and the same benches were not run again on that machine. 88.4 CPU-minutes on 2 cores would take about 45 minutes, within CI's 120.

The levels bench solves one operating point and steps through the codes in one transient from it, 6 to 11 s a run where the DC sweep that it replaced took 14 to 31 s (20 runs of each at tt and ss_cold, three at a time). Design failures, section Levels bench restarted gmin stepping at each code, compares their figures. The row with VDD_DIG at 0 V is judged on a short bench of held PAM4 levels (no_logic_supply) instead of a second full PAM4 run.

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
