VGA
===

The VGA is an npn13G2 differential pair (Nx = 5 each, 8 mA) with a split tail. Each emitter has its own 8 mA npn sink, and a fixed 265 Ω rppd resistor RE joins the two emitters. A high-voltage NMOS in triode (26 µm by 0.45 µm) sits across RE with its gate on VGAIN and lowers the degeneration to about 88 Ω at VGAIN = VCC_FE. Two high-voltage NMOS varactors, each with source and drain on one emitter and the gate on VPEAK, add 12 to 45 fF at each emitter and set the peaking. The loads are 50 Ω rppd resistors in series with 400 pH peaking inductors (lumped_inductor, Q = 10 at 14 GHz) to VCC_FE. The collector of the pair device on LSP is VON, so VOP − VON rises with LSP − LSN.

A bleed sink on each output adds 5.7 mA at tt. The bleed is mirrored from IB_BLEED, which follows (VCC_FE − 2.20 V)/R_rppd, so the load drop tracks the supply and the output common mode stays at 1.80 V against ground. The bleed devices have 0.55 V of emitter degeneration so that their VCE stays near 1.3 V.

The tail and the bleed mirrors each have a reference boost. IB_VGA (IB_BLEED) is copied 1:1 by an npn and scaled up by an hv PMOS mirror to 0.83 mA (0.48 mA) into a second diode-connected npn, which drives the output devices. This lets the tail devices run at the same current density as their reference and keeps the base current of the large devices small against the reference current.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - LSP, LSN
     - input
     - Pair bases, 1.35 V at tt.
   * - VOP, VON
     - output
     - Collectors, to the output-stage main pair bases. Common mode 1.80 V.
   * - VGAIN
     - analog input
     - Gain control, 0 to VCC_FE, maximum gain at VCC_FE. Gate load only.
   * - VPEAK
     - analog input
     - Peaking control, 0 to VCC_FE, 1.25 V nominal. Gate load only.
   * - IB_VGA
     - bias input
     - Tail reference, 100 µA at tt into a diode-connected npn with 1.5 kΩ of emitter resistance. The node sits at 0.94 V.
   * - IB_BLEED
     - bias input
     - Bleed reference, 100 µA at tt, same input stage as IB_VGA. The node sits at 0.94 V.
   * - VCC_FE, GND
     - supply
     - 2.5 V front-end supply and ground.

Operating point at tt
---------------------

The testbench drives the front end (input buffer, level shifter and VGA) from two 50 Ω sources. The VGA outputs drive two npn13G2 Nx = 10 devices with their collectors at 2.6 V and each emitter through 4 Ω to a node fed by a 46 mA sink, plus 10 fF of wire load on each output. This emulates the output-stage main pair.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - VOP, VON
     - 1.798 V
   * - Emitters (tail node)
     - 0.452 V
   * - Pair collector current
     - 8.0 mA each
   * - Bleed current
     - 5.75 mA each
   * - Pair VCE
     - 1.35 V
   * - Current at the VCC_FE pin
     - 29.1 mA (tails 16.0, bleeds 11.5, reference boosts 1.5)

The current is 1.1 mA above the 28 mA in the power budget because of the reference boosts.

Gain and bandwidth
------------------

The figures in this section come from the front-end testbench with 100 pH peaking inductors and the lighter load described above. In the channel the inductors are 400 pH, because the real output stage loads each VGA output with about 200 fF, and the channel's own AC bench gives the bandwidth. Note also that these 1 MHz references come from an AC analysis, which gets the HBT self-heating term wrong in ngspice, so they can be off by a few tenths of a dB.

Gain is the differential small-signal gain at 1 MHz. Bandwidth and peaking are taken from the source EMF to VOP − VON and referred to the 1 MHz gain.

.. list-table::
   :header-rows: 1

   * - Condition (tt)
     - VGA gain (LSP − LSN to VOP − VON)
     - Pins to VOP − VON
   * - VGAIN = 2.5 V
     - +1.13 dB
     - +1.13 dB
   * - VGAIN = 1.25 V
     - −8.4 dB
     - −8.3 dB
   * - VGAIN = 0 V
     - −9.8 dB
     - −9.7 dB

.. list-table::
   :header-rows: 1

   * - Condition (VGAIN = VCC_FE)
     - −3 dB bandwidth
     - Peaking
   * - tt, VPEAK 0 V
     - 64 GHz
     - 0.14 dB
   * - tt, VPEAK 1.25 V
     - 76 GHz
     - 0.42 dB
   * - tt, VPEAK 2.5 V
     - 78 GHz
     - 0.75 dB
   * - ss_cold, VPEAK 1.25 V
     - 61 GHz
     - 0.24 dB
   * - ff_hot, VPEAK 1.25 V
     - 93 GHz
     - 0.80 dB

The maximum VGA gain is +1.40 dB at ss_cold and +0.07 dB at ff_hot. The minimum stays at −9.8 dB at both.

Note that most of the gain change happens with VGAIN between about 1.3 V and VCC_FE, because the triode device only turns on once VGAIN is well above the emitters.

At low gain the response rises with frequency. The emitter capacitance (tail collectors, the triode device and the varactors, about 50 fF at VPEAK 0 V) meets 130 Ω of half degeneration and gives a zero near 20 GHz. At VGAIN = 0 V and VPEAK = 0 V the gain is 1.2 dB above its 1 MHz value at 10 GHz and 2.6 dB above at 20 GHz, and at VPEAK 1.25 V it is 2.3 dB and 4.9 dB above. You should lower VPEAK together with VGAIN.

Linearity
---------

A 1 GHz sine was stepped in amplitude at maximum gain. Compression is the fundamental gain against its value at 40 mVppd.

.. list-table::
   :header-rows: 1

   * - Input at the pins
     - tt
     - ss_cold
     - ff_hot
   * - 400 mVppd
     - 0.10 dB
     - 0.13 dB
     - 0.07 dB
   * - 800 mVppd
     - 0.34 dB
     - 0.42 dB
     - 0.25 dB
   * - 1.2 Vppd
     - 0.68 dB
     - 0.79 dB
     - 0.51 dB

Headroom
--------

Minimum voltages at the operating point with no signal. IB_VGA was 91 µA at ss_cold and 110 µA at ff_hot, and IB_BLEED was 58 µA and 142 µA.

.. list-table::
   :header-rows: 1

   * - Sink
     - Kind
     - ss_cold (2.375 V, 0 °C)
     - ff_hot (2.625 V, 85 °C)
   * - Tails (emitters)
     - npn13G2 Nx = 10, 5 Ω rsil emitter resistor
     - 0.364 V at the collector, VCE 0.33 V
     - 0.605 V at the collector, VCE 0.56 V
   * - Bleeds (VOP, VON)
     - npn13G2 Nx = 6, 86 Ω rppd emitter resistor
     - 1.795 V at the collector, VCE 1.49 V
     - 1.819 V at the collector, VCE 1.17 V
   * - Tail boost source
     - hv PMOS, 170 µm by 1 µm
     - VSD 1.44 V
     - VSD 1.76 V
   * - Bleed boost source
     - hv PMOS, 100 µm by 1 µm
     - VSD 1.20 V
     - VSD 1.15 V

With 400 mVppd at the input the tail node falls to 0.294 V at ss_cold on signal peaks. With IB_BLEED set by its law including the rppd corner (53 µA and 157 µA), the output common mode is 1.811 V at ss_cold and 1.780 V at ff_hot.

Collector-emitter voltage
-------------------------

The pair devices stay below 1.6 V with 400 mVppd at tt (1.53 V peak) but reach 1.62 V at ss_cold. With larger inputs the device that turns off sees its collector rise towards VCC_FE − R·I_bleed while its emitter is pulled down. Its VCE reaches 1.87 V at tt and 1.96 V at ss_cold with a 1.2 Vppd sine, and 1.88 V (tt) and 1.97 V (ss_cold) with the input held overdriven. The bleed devices reach 1.62 V at tt and 1.83 V at ss_cold when held overdriven. With the input held overdriven the tail on the conducting side saturates (0.14 V at its collector at ss_cold), so the output limits cleanly, and it recovers when the input returns.

What was simulated
------------------

Every figure in this note comes from the schematic, in block testbenches that were run while the block was designed and are not kept in the repository. The netlist has changed since in places, and the figures of the channel benches in the README take precedence. Operating points, AC analysis and the stepped 1 GHz sine were run at tt, ss_cold and ff_hot, and held overdrive operating points at the same three corners. The bias currents came from ideal sources set to the values of their laws. The real output stage, noise, mismatch, the ss_hot and ff_cold corners, supply rejection, transients with edges, and layout parasitics were not simulated.
