# knight-drive

knight-drive is a DC-coupled linear driver channel for an electroabsorption-modulated laser (EAM), built in IHP SG13G2 for 28 GBd PAM4 on an optical I/O chiplet. It takes a differential signal from a 50 Ω source and drives the EAM anode single-ended through a bond wire. The output stage is a breakdown-voltage doubler: an auxiliary pair drives the cascode bases in phase with the main pair, so that the output swing is shared between two stacked npn13G2 devices. The front end runs from 2.5 V (VCC_FE), the output stage from 3.3 V (VCC_OUT), and a DC production test path reads the gain and level linearity at a test pin.

```
             VCC_FE                                                      VCC_OUT        EAM_BIAS
               |                                                            |              |
INP/INN --> input_buffer --> level_shifter --> vga --> bvd_core + output_network --> OUTP --- bond wire --> EAM
            50 ohm rsil,     R||C, tracking    HBT pair, RE,   main pair, cascodes,     |
            emitter          sink              triode MOS,     aux pair, keep-alive,    OUTN (pad only)
            followers                          varactor,       30 ohm back-term,
                                               300 pH peaking  12 ohm damping, VA
bias (delta-VBE and VBE/R reference with start-up, PMOS mirrors) --> every block
test_block: 2-bit DAC --> INP/INN nodes, 1/4 tap <-- OUTP, PMOS follower --> TEST
sequencer (SystemVerilog, VDD_DIG) --> test_block translators
```

## Results

@RESULTS@

## Set-up and use

The project needs the `signoff` command, which is installed on the project's machines and is not part of this repository. `signoff run` is the project's sign-off, and only a run whose last line reads SIGNOFF PASS is signed off. It also needs ngspice with XSPICE and Icarus Verilog, as on those machines. The two commands below install the Python packages from Debian (numpy, scipy, matplotlib and pytest) when they are missing, so they do all the set-up on a fresh machine.

Run the main job, the PAM4 bench at the typical corner, which prints its figures and writes `build/pam4_eye_tt.png`:

    make pam4

Run the tests of the measurement code:

    make test

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs. `signoff sim signoff/eam_driver.toml BENCH --corner tt` runs one bench at one corner while you design.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `channel.spice`, which wires them |
| `benches/` | ngspice testbenches, one a row group, and their shared fixture |
| `measure/` | measurement code (eye, level mismatch, compression, bandwidth) and the bench post scripts |
| `rtl/` | the test sequencer |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | block notes, the design-review table and the design failures |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
