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

The figures below come from the schematic, with every block as transistors, in the CI run of commit 74f57e5
(`signoff run signoff/eam_driver.toml`, 2026-12-20). They are copied from that run's specification table
(`build/signoff/eam_driver/spec/table.md`). The verdict of that run was SIGNOFF OPEN: every unmet row stands in
`signoff/pending`, and nothing is signed off yet.

| Row | Limit | Typical | Worst (corner) | Status |
|---|---|---|---|---|
| Bandwidth at maximum gain, against the 1 MHz gain | at least 18 GHz (extracted core) | 19.2 GHz | 13.1 GHz (ss_hot) | open: slow corners, no layout yet |
| Swing at 1 dB compression, 10 mA, VCC_OUT 3.135 V | at least 1.0 Vpp | 1.25 Vpp | 1.13 Vpp (ss_hot) | met |
| Peak VCE of the output stage, overdriven, VCC_OUT 3.465 V | at most 1.6 V | 1.55 V | 1.607 V (ss_cold) | open at ss_cold |
| Rejection of VCC_FE ripple, DC to 1 GHz | at least 30 dB | 35.7 dB | 35.1 dB (ff_hot) | met |
| Level step at the test pin against the output step, 20 mismatch samples | at most 5% | 0.95% | 1.07% (ss_hot) | met |
| Power from all rails, photocurrent excluded | at most 450 mW | 306 mW | | met |
| Smallest PAM4 eye at the EAM, 28 GBd, 10 mA (typical row) | at least 150 mV | 231 mV | | met |
| Smallest PAM4 eye at the EAM, every corner | at least 150 mV | 231 mV | 145 mV (ss_hot) | open at ss_hot |
| Bias start-up, ramps in both orders and a zero-current start | 0.95 to 1.05 | 1.000 | 1.000 | met |
| TEST at each strobe against its settled value (project row) | at most 1% | 0.004% | 0.011% (ff_hot) | met |
| Eye with VDD_DIG at 0 V (project row) | at least 150 mV | 231 mV | 145 mV (ss_hot) | open at ss_hot |
| Level steps at VDD_DIG 1.08 V and VCC_FE 2.625 V (project row) | at most 5% | 0.73% | 0.81% (ss_hot) | met |
| Level steps with 50 ohm sources on the inputs (project row) | at most 5% | 0.74% | 0.86% (ss_hot) | met |
| Ratio of level mismatch, on the model | at least 0.95 | | | open: model not built |
| Model bandwidth against the transistors | at most 10% | | | open: model not built |
| Sequencer bench, reset test, routing and slack | | | | open: not built |

At the typical corner the gain from the source EMF to the EAM is 5.2 dB at 1 MHz (about 11 dB from the input pins),
and the PAM4 run gives 738 mVpp at the EAM from 400 mVppd with VGAIN at 1.6 V, with a ratio of level mismatch of
0.947 on the transistors.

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

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `channel.spice`, which wires them |
| `benches/` | ngspice testbenches, one a row group, and their shared fixture |
| `measure/` | measurement code (eye, level mismatch, compression, bandwidth) and the bench post scripts |
| `rtl/` | the test sequencer |
| `layout/` | the Magic script that draws the output core, and its KLayout helpers |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | block notes, the design-review table and the design failures |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
