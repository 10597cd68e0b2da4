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

The figures below come from the CI run of commit 3a80b37 (`.ci/run` in a fresh clone with an empty HOME, 2026-12-20),
copied from its specification table and its per-corner values (`build/signoff/eam_driver/spec/table.md` and
`values.csv`). The output-stage core is the extracted layout in every channel bench, and every other block is
schematic (the sign-off report labels these figures "on the schematic", because six blocks are). The verdict of that run was SIGNOFF OPEN
for the channel: every unmet row stands in `signoff/pending`, and nothing is signed off yet. The drawn core's own
configuration (`signoff/bvd_core.toml`) gave SIGNOFF PASS.

| Row | Limit | Typical | Worst (corner) | Status |
|---|---|---|---|---|
| Bandwidth at maximum gain, against the 1 MHz gain | at least 18 GHz (extracted core) | 29.8 GHz | 19.4 GHz (ss_cold) | met |
| Stretch: the same bandwidth | at least 25 GHz | 29.8 GHz | 19.4 GHz (ss_cold) | missed at ss_cold and ss_hot, gates nothing |
| Swing at 1 dB compression, 10 mA, VCC_OUT 3.135 V | at least 1.0 Vpp | 1.29 Vpp | 1.24 Vpp (ss_hot) | met |
| Peak VCE of the output stage, overdriven, VCC_OUT 3.465 V | at most 1.6 V | 1.561 V | 1.585 V (ss_cold) | met |
| Rejection of VCC_FE ripple, DC to 1 GHz | at least 30 dB | 19.5 dB | 17.2 dB (ss_cold) | open, worst at 1 GHz |
| Level step at the test pin against the output step, 20 mismatch samples | at most 5% | | 1.03% (ss_hot) | met |
| Power from all rails, photocurrent excluded | at most 450 mW | 311 mW | | met |
| Smallest PAM4 eye at the EAM, 750 mVpp, 10 mA (typical row) | at least 150 mV | 210 mV | | met |
| Smallest PAM4 eye at the EAM, every corner | at least 150 mV | 210 mV | 199 mV (ss_cold) | met |
| Bias start-up, ramps in both orders and a zero-current start | 0.95 to 1.05 | 1.000 | 0.9998 (ss_hot) | met |
| Ratio of level mismatch, on the model | at least 0.95 | | | open: model not built |
| Model bandwidth against the transistors | at most 10% | | | open: model not built |
| Sequencer bench, reset test, routing and slack | | | | open: not built |
| TEST at each strobe against its settled value (project row) | at most 1% | | 0.0067% (ff_hot) | met |
| Eye with VDD_DIG at 0 V (project row) | at least 150 mV | 210 mV | 199 mV (ss_cold) | met |
| Level steps at VDD_DIG 1.08 V and VCC_FE 2.625 V (project row) | at most 5% | | 0.81% (ss_hot) | met |
| Level steps with 50 ohm sources on the inputs (project row) | at most 5% | | 0.86% (ss_hot) | met |
| Gain from the source EMF to the EAM at 1 GHz (project row) | at least -0.56 dB | 3.41 dB | 1.90 dB (ss_hot) | met |
| PAM4 outer levels at the EAM, set by the bench (project row) | 0.73 to 0.77 Vpp | 0.775 Vpp | 0.775 Vpp (tt) | open at tt |
| Ratio of level mismatch of the PAM4 run on the transistors (project row) | at least 0.96 | 0.845 | 0.838 (ff_hot) | open |
| Base-collector voltage of the signal path at rest, VCC_OUT 3.135 V (project row) | at most 0 V | | -0.027 V (ss_cold) | met |
| VCE of the tail and sink HBTs at rest, VCC_OUT 3.135 V (project row) | at least 0.35 V | | 0.374 V (ff_cold) | met |
| Peak VCE of every HBT of the channel, held and overdriven (project row) | at most 1.6 V | 1.663 V | 1.720 V (ff_cold) | open: VGA pair |
| Collector current of one emitter stripe, held input (project row) | at most 3 mA | 2.64 mA | 2.97 mA (ff_hot) | met |

The drawn core alone (`signoff/bvd_core.toml`, same run): DRC clean, LVS matched, area 5282 µm², and a peak VCE of
1.598 V (ss_cold, at most 1.6 V) on the extracted core with the output network as schematic. Its planted layout
fault is caught by LVS, and the channel's planted start-up fault by the startup row.

At the typical corner the gain from the source EMF to the EAM is 4.2 dB at 1 MHz, and the PAM4 bench sets
265 mVppd at the source for 775 mVpp at the EAM. The crossed corners (`make crossed`, outside CI) and what failed
there are listed in the design review findings, section Crossed corners.

![PAM4 eye at the typical corner](doc/plots/pam4_eye_tt.png)

The eye plot was made by `python3 -m measure.eye_plot` from the waveform of the PAM4 bench at tt in the same run.

## Set-up and use

The project needs the `signoff` command, which is installed on the project's machines and is not part of this repository. `signoff run` is the project's sign-off, and only a run whose last line reads SIGNOFF PASS is signed off. It also needs ngspice with XSPICE and Icarus Verilog, as on those machines. The two commands below install the Python packages from Debian (numpy, scipy, matplotlib and pytest) when they are missing, so they do all the set-up on a fresh machine.

Run the main job, the PAM4 bench at the typical corner, which prints its figures and writes `build/pam4_eye_tt.png`:

    make pam4

Run the tests of the measurement code:

    make test

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs. `signoff sim signoff/eam_driver.toml BENCH --corner tt` runs one bench at one corner while you design.

The output core is also drawn: `make layout` writes `build/layout/bvd_core.gds` with Magic from the kit's device generators, and `signoff run signoff/bvd_core.toml` checks it (DRC, LVS, extraction and the core's peak-VCE row on the extracted layout). `doc/blocks/bvd_core_layout.rst` describes the layout.

`make crossed` runs the shortest bench of each block once at the crossed corners of process, supplies, temperature and passives (`sweeps/crossed.toml`) and writes one line a bench and corner to `build/crossed/summary.txt`. It is not part of CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `channel.spice`, which wires them |
| `benches/` | ngspice testbenches, one a row group, and their shared fixture |
| `measure/` | measurement code (eye, level mismatch, compression, bandwidth) and the bench post scripts |
| `rtl/` | the test sequencer |
| `layout/` | the Magic script that draws the output core, and its KLayout helpers |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `sweeps/` | the crossed-corner configuration that `make crossed` runs outside CI |
| `doc/` | block notes, the design-review table and the design failures |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
