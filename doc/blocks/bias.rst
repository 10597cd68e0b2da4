Bias
====

The bias block makes every reference current of the channel from one delta-VBE cell. A pair of cascoded hv PMOS mirrors forces equal currents into one npn13G2 emitter and into eight emitters with a 5.4 kΩ rppd resistor, so the core current is VT ln 8 over an rppd resistance (10 µA at tt, PTAT). A second cell puts the VBE of a unit npn, biased by a copy of the core current, across a 73 kΩ rppd resistor through an npn follower, which gives a VBE/R current of the same size. Every temperature-stable output is the sum of the two, one third PTAT and two thirds VBE/R by width, taken from the two gate lines and joined under one cascode. The sum is a bandgap voltage over an rppd resistance, so the product of current and rppd resistance stays constant over temperature and corners.

There is no amplifier loop. The two cells are mirror loops with a zero-current state, and the start-up branch removes that state. A 600 kΩ rhigh pull-up drives two small hv NMOS devices that pull the core mirror gate and the cascode gate low. Once the core runs, an npn copy of the core current (10 µA) overpowers the pull-up (4 µA), the start-up node falls to about 20 mV and the branch is off.

The two tracking currents are differences of a resistor current and a reference current:

* IB_LS: a 16.6 kΩ rppd resistor from VCC_FE into a stack of two diode-connected npn devices carries (VCC_FE − 2 VBE)/R. A cascoded npn copy of it sinks from a PMOS diode, and 45 µA of PTAT and VBE/R current (about 0.75 V over the same 16.6 kΩ) is fed into the same node. The PMOS diode carries the difference, and a 1:8.3 mirror gives IB_LS (99 µA at tt). The gain is twice what the two VBEs alone need, so that the level shift follows VCC_FE one to one and the VGA bases ignore it, and the offset is a little over half PTAT, so that the shift grows with temperature as the VGA's VBE falls.
* IB_BLEED: a 9.6 kΩ rppd resistor R from VCC_FE into a diode-connected npn (Nx = 10) carries (VCC_FE − VBE)/R. A VBE/R current (43 µA at tt) is added, and an npn mirror takes 0.7 (VCC_OUT − VBE)/R from the same node through 12.75 kΩ from VCC_OUT. The diode carries the sum, 36 µA at tt with VCC_OUT at 3.3 V, and a 1:4 mirror gives IB_BLEED (the currents at tt are operating points of a copy of the channel's headroom deck with the extracted output core, on the netlist of the CI run named in the README). The VGA scales it into its bleed, so that its output common mode is 1.42 V + 0.33 mV/K x T + 0.7 x (VCC_OUT − 3.135 V). The resistors are scaled to the measured ratio of the mirror chain (about 400 from R to the VGA's 24 Ω), not to its nominal one.

Every output is an hv PMOS pair (L = 2 µm) with an hv PMOS cascode whose n-well is tied to its own source. Every bias HBT runs with self-heating off (selft=0), because each dissipates well under 0.1 mW and the thermal nodes stalled start-up transients. The block figures in this note were simulated before that change and before the gate decoupling moved to VCC_FE, and the channel benches use the final netlist. The mirror gates and the cascode gate are decoupled to VCC_FE, so that every output stack rides on supply ripple. The IB_TAIL cascode has its own gate, filtered by 52 kΩ and 1.9 pF to VCC_FE. Above about 30 MHz the drain-to-well capacitance of the output cascode injects ripple current, which the 10 pF MIM on the receiving IB_TAIL node of the output network shunts.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - IB_BUF, IB_VGA, IB_OUT
     - output
     - 100 µA at tt, bandgap voltage over rppd. Sourced from VCC_FE into the receiver's diode-connected reference.
   * - IB_TAIL
     - output
     - 200 µA at tt, same law, so that I_T·R_BT stays at 1.38 V.
   * - IB_LS
     - output
     - 100 µA at tt, about 2 (VCC_FE − 2 VBE − 0.75 V)/R_rppd.
   * - IB_BLEED
     - output
     - 145 µA at tt with VCC_OUT at 3.3 V, the bleed law above.
   * - VCC_FE, GND
     - supply
     - 2.5 V front-end supply and ground.
   * - VCC_OUT
     - supply
     - 3.3 V output-stage supply, into the bleed law's 12.75 kΩ only.

Every output holds its current within 0.1% from 0.5 V to 1.6 V at ss_hot, the corner with the lowest cascode gate. The receiving references must stay inside the 0.5 V to 1.6 V window of the bias interface.

Operating point at tt
---------------------

Each output was loaded by a diode-connected npn13G2 (Nx = 1) to GND.

.. list-table::
   :header-rows: 1

   * - Output
     - Current
     - Node voltage
   * - IB_BUF
     - 101.4 µA
     - 0.791 V
   * - IB_LS
     - 100.5 µA
     - 0.790 V
   * - IB_VGA
     - 101.4 µA
     - 0.791 V
   * - IB_BLEED
     - 100.0 µA
     - 0.790 V
   * - IB_TAIL
     - 202.7 µA
     - 0.812 V
   * - IB_OUT
     - 101.4 µA
     - 0.791 V

The block draws 1.17 mA from VCC_FE at tt, output currents included (0.94 mA at ss_cold, 1.49 mA at ff_hot).

Currents over corners
---------------------

Currents in µA, with the same diode loads. The corners are those of the channel (ss_cold is ss at 0 °C and 2.375 V, ff_hot is ff at 85 °C and 2.625 V). The tt_lo and tt_hi rows are tt at 27 °C with VCC_FE at 2.375 V and 2.625 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - IB_BUF, IB_VGA, IB_OUT
     - IB_TAIL
     - IB_LS
     - IB_BLEED
   * - tt
     - 101.4
     - 202.7
     - 100.5
     - 100.0
   * - tt, 0 °C
     - 101.3
     - 202.6
     - 89.2
     - 100.0
   * - tt, 85 °C
     - 101.2
     - 202.4
     - 125.1
     - 100.7
   * - tt_lo
     - 101.3
     - 202.6
     - 72.1
     - 58.8
   * - tt_hi
     - 101.4
     - 202.8
     - 129.0
     - 141.1
   * - ss_cold
     - 92.5
     - 184.9
     - 51.6
     - 49.3
   * - ss_hot
     - 92.3
     - 184.7
     - 83.5
     - 49.6
   * - ff_cold
     - 112.3
     - 224.6
     - 133.9
     - 160.1
   * - ff_hot
     - 112.3
     - 224.5
     - 174.1
     - 160.4

IB_TAIL times the rppd sheet resistance stays within 0.4% of its tt value at every corner, so I_T·R_BT holds. IB_BUF, IB_VGA and IB_OUT move by less than 0.2% from 0 °C to 85 °C.

The tables in this note come from the block testbench of the first channel, before IB_LS and IB_BLEED took the laws above, and their IB_LS and IB_BLEED columns are out of date. The channel's headroom bench shows the result of both laws at every corner (see the VGA and BVD core notes).

Supply rejection
----------------

AC analysis with 1 V on VCC_FE and every output held at 0.8 V by a voltage source. The figures are output current per volt of supply.

.. list-table::
   :header-rows: 1

   * - Output
     - Low frequency (tt / ss_cold / ff_hot)
     - Worst from 1 kHz to 1 GHz
   * - IB_TAIL
     - 0.71 / 0.26 / 2.8 µA/V
     - 3.5 µA/V at 10 MHz, rising to 405 µA/V at 1 GHz (tt, into a diode-connected npn, after the gate decoupling moved to VCC_FE)
   * - IB_BUF, IB_VGA, IB_OUT
     - 0.35 / 0.13 / 1.4 µA/V
     - 46 µA/V (at 1 GHz)
   * - IB_BLEED
     - 329 / 301 / 354 µA/V (tracking)
     - tracking falls 3 dB at 12 to 21 MHz
   * - IB_LS
     - 227 / 206 / 249 µA/V (tracking)
     - tracking falls 3 dB at 19 to 27 MHz

The bleed tracking, which holds the VGA common mode against the supply, is a mirror path with a pole near 12 MHz.
A 1 pF MIM across the law's 9.6 kΩ resistor puts a zero against that pole, so the VGA common mode holds VCC_FE
ripple out to about 20 MHz. Beyond that the law overshoots (its next poles lie near 70 MHz), and the 100 pF on the
VGA's TOP node takes over (see the VGA note). The tables above were measured without the zero.

Start-up
--------

.. list-table::
   :header-rows: 1

   * - Case (tt)
     - IB_TAIL at the end
     - Ratio to the operating point
   * - VCC_FE ramp 0 to 2.5 V in 1 ms, read at 1.19 ms
     - 202.69 µA
     - 1.000
   * - Start from zero current, read at 10 µs and at 199 µs
     - 202.69 µA
     - 1.000
   * - Ramp, start-up branch removed
     - 0.14 µA
     - 0.0007
   * - Zero current, start-up branch removed
     - 1.3 pA
     - 6e-9

The forced-start value is the DC operating point (202.69 µA). The start from zero current is a transient whose initial operating point holds every PMOS gate line and mid node at VCC_FE and the core bases at 0 V (ngspice .ic). A transient with uic and every node at 0 V could not be used, because it fails at the first time point in the self-heating HBT model, and because gates at 0 V would start the core by themselves.

Headroom
--------

Minimum voltages at the operating point with the diode loads. Every npn13G2 stays below 1.6 V of VCE, the highest being the eight-emitter core device at 1.59 V at ff_cold.

.. list-table::
   :header-rows: 1

   * - Sink
     - Kind
     - ss_cold (2.375 V, 0 °C)
     - ff_hot (2.625 V, 85 °C)
   * - Level-shift stack copy
     - npn13G2 Nx = 1 under an npn cascode
     - VCE 0.80 V, cascode VCE 0.59 V
     - VCE 0.72 V, cascode VCE 0.84 V
   * - Bleed copy
     - npn13G2 Nx = 10 under an npn cascode
     - VCE 0.83 V, cascode VCE 0.56 V
     - VCE 0.76 V, cascode VCE 0.81 V
   * - Core, eight emitters
     - npn13G2 Nx = 1 (eight), 5.4 kΩ emitter resistor
     - collector 1.31 V, VCE 1.26 V
     - collector 1.62 V, VCE 1.55 V
   * - VBE/R cell
     - npn13G2 Nx = 1
     - VCE 1.53 V
     - VCE 1.31 V
   * - Cascode gate bias
     - npn13G2 Nx = 1
     - VCE 0.82 V
     - VCE 0.91 V
   * - Start-up sense
     - npn13G2 Nx = 1, saturated on purpose
     - 15 mV
     - 23 mV

The output sources have at least 0.3 V on each mirror device and stay in saturation up to 1.6 V on the output at every corner.

What was simulated
------------------

Every figure in this note comes from the schematic, in block testbenches that were run while the block was designed and are not kept in the repository. The netlist has changed since in places, and the figures of the channel benches in the README take precedence. The block was simulated alone with diode-connected npn loads or voltage sources on its outputs: operating points at tt, ss_cold, ss_hot, ff_cold and ff_hot and at tt with 0 °C, 85 °C, 2.375 V and 2.625 V, output compliance at ss_hot, AC from VCC_FE to every output at tt, ss_cold and ff_hot, and the start-up transients at tt. Noise, start-up at the other corners, the receiving blocks' own references and layout parasitics were not simulated, and mismatch was not simulated in the block testbenches. Simulations of the channel under the kit's mismatch model (the one that the levels bench draws), which are not among the project's benches, show that the bleed law does not hold under device mismatch. IB_BLEED is a small difference of two currents near 200 µA, taken through single-stripe mirrors and scaled about 110 times into the VGA bleed, so a few percent of mismatch moves the bleed from near zero to several times its nominal value. The VGA output common mode then moves by several hundred millivolts, and in many samples at every corner the rejection of VCC_FE ripple falls far below 30 dB and held overdrive takes output-stage HBTs well above 1.6 V. The rows that judge these run at the corners without mismatch. The hv PMOS cascodes need n-wells of their own because their bulk is tied to their source.
