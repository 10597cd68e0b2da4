Level shifter
=============

The level shifter lowers the follower outputs by a tracking amount before they reach the VGA bases. On each side a 350 Ω rppd resistor R_ls, bridged by a 1.9 pF MIM capacitor C_ls, runs from FOP (FON) to LSP (LSN), and an npn current sink pulls the shift current from LSP (LSN). The sinks are mirrored from IB_LS. IB_LS follows VCC_FE less two VBE, with twice the gain that the VBEs alone need, so the shift follows VCC_FE one to one. At rest the shift is 0.19 V at tt, 0.03 V at ss_cold, 0.10 V at ss_hot, 0.33 V at ff_cold and 0.41 V at ff_hot, and the VGA bases sit between 1.31 V and 1.38 V at every corner (headroom bench). Each sink has an npn cascode with its base on a divider at 0.557 of VCC_FE, because a held input lifts LSP by about 0.3 V and a plain sink would then see 1.8 V.

R_ls is small enough that the VGA base current adds under 2% to the VGA's low-frequency degeneration at maximum gain. C_ls is chosen so that R_ls·C_ls equals the time constant of the VGA input, so the path is flat from DC to 30 GHz within 0.06 dB and the step response has no slow tail.

VSHIFT trims the shift. A small npn pair with a 5 kΩ emitter resistor compares VSHIFT/2 + 0.27 VCC_FE with 0.52 VCC_FE and steers 0.2 mA of trim current. One half of the pair adds to the sinks on LSP and LSN, and the other half returns its current to the follower outputs, so that it draws nothing extra from the supply. The divider levels keep the trim tails out of the knee at ss_cold. The trim centre is VSHIFT = VCC_FE/2 (1.25 V at tt), and the control is linear from about 0.25 V to 2.25 V.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - FOP, FON
     - input
     - Follower outputs.
   * - LSP, LSN
     - output
     - Shifted outputs to the VGA bases.
   * - VSHIFT
     - analog input
     - Shift trim, 0 to VCC_FE, 1.25 V nominal. About 80 kΩ input resistance.
   * - IB_LS
     - bias input
     - 100 µA at tt into a diode-connected npn with 1 kΩ of emitter resistance. The node sits at 0.89 V.
   * - VCC_FE, GND
     - supply
     - 2.5 V front-end supply and ground.

Operating point at tt
---------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - LSP, LSN
     - 1.349 V
   * - Shift FOP − LSP at VSHIFT 1.25 V
     - 197 mV
   * - Shift at VSHIFT 0 V and 2.5 V
     - 179 mV and 214 mV
   * - Sink current on each side
     - 0.50 mA fixed plus 0.05 mA trim
   * - Current drawn through the followers
     - 1.2 mA (sinks and trim tails)
   * - Current at the VCC_FE pin
     - 48 µA (trim dividers)
   * - Loss from FOP − FON to LSP − LSN
     - 0.14 dB at 1 MHz, 0.17 dB from 1 GHz to 30 GHz

The block takes about 1.3 mA in all, against 1 mA in the power budget, because R_ls had to be lowered to 350 Ω to meet the 2% rule. The follower sinks were reduced to 2.5 mA, so the followers and the level shifter together stay within their common 7 mA.

Headroom
--------

Minimum voltages at the operating point with no signal and VSHIFT at 1.25 V. IB_LS was 50 µA at ss_cold and 150 µA at ff_hot.

.. list-table::
   :header-rows: 1

   * - Sink
     - Kind
     - ss_cold (2.375 V, 0 °C)
     - ff_hot (2.625 V, 85 °C)
   * - Shift sinks (LSP, LSN)
     - npn13G2 Nx = 2, 137 Ω rppd emitter resistor
     - 1.29 V at the collector, shift 98 mV
     - 1.45 V at the collector, shift 278 mV
   * - Trim tails
     - npn13G2 Nx = 1, 1 kΩ rppd emitter resistor
     - 0.40 V at the collector, VCE 0.35 V
     - 0.57 V at the collector, VCE 0.43 V

Note that the trim tails run with little VCE at ss_cold. At the top of the VSHIFT range (above about 2.3 V) the trim devices on LSP and LSN enter saturation, because their bases rise above the collectors, and the trim stops growing.

What was simulated
------------------

Every figure in this note comes from the schematic, in block testbenches that were run while the block was designed and are not kept in the repository. The netlist has changed since in places, and the figures of the channel benches in the README take precedence. The block was simulated only together with the input buffer and the VGA: operating points at tt, ss_cold and ff_hot, VSHIFT at 0, 0.75, 1.25, 1.75 and 2.5 V at tt, AC analysis and held overdrive. IB_LS came from an ideal source set to the values of its law. The step response was judged from the AC flatness only. Noise, mismatch, the ss_hot and ff_cold corners and layout parasitics were not simulated.
