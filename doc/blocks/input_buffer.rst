Input buffer
============

The input buffer terminates each input pin with 50 Ω of rsil to VCC_FE and buffers it with an npn13G2 emitter follower (Nx = 2). Each follower output has its own npn current sink, mirrored from IB_BUF through a diode-connected npn with an rppd emitter resistor. The emitter resistors drop about 0.6 V, which keeps the sinks under 1.6 V VCE when a held input lifts a follower output by 0.3 V, and makes the mirror ratio depend little on the current density step between the reference and the sinks.

Each follower carries about 3.1 mA at tt. Of that, 2.5 mA is its own sink and the rest is the level shifter's sink current, which flows through the follower and R_ls.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - INP, INN
     - input
     - Terminated input pins. With the bench source (50 Ω, EMF at VCC_FE − 0.10 V) they sit at VCC_FE − 0.05 V.
   * - FOP, FON
     - output
     - Follower outputs to the level shifter.
   * - IB_BUF
     - bias input
     - 100 µA into a diode-connected npn with 6.2 kΩ of emitter resistance.
   * - VCC_FE, GND
     - supply
     - 2.5 V front-end supply and ground.

Operating point at tt
---------------------

The figures are from an operating point of the whole front end (input buffer, level shifter and VGA with an emulated output-stage load) at 27 °C with VCC_FE at 2.5 V.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - INP, INN
     - 2.450 V
   * - FOP, FON
     - 1.546 V
   * - Follower collector current
     - 3.15 mA each
   * - Follower sink current
     - 2.54 mA each
   * - Current at the VCC_FE pin
     - 8.3 mA (2.0 mA of it flows through the terminations into the bench sources)
   * - Gain from INP − INN to FOP − FON
     - +0.13 dB at 1 MHz, −0.04 dB at 10 GHz

The small gain above unity at low frequency comes from self-heating and disappears above a few megahertz.

Headroom
--------

Minimum voltages at the operating point with no signal. The supply, the bias currents and the models follow the corner (IB_BUF is 100 µA at both).

.. list-table::
   :header-rows: 1

   * - Sink
     - Kind
     - ss_cold (2.375 V, 0 °C)
     - ff_hot (2.625 V, 85 °C)
   * - Follower sinks (FOP, FON)
     - npn13G2 Nx = 2, 222 Ω rppd emitter resistor
     - 1.41 V at the collector, VCE about 0.8 V
     - 1.72 V at the collector, VCE about 1.1 V

The collector voltages are from the channel's headroom bench. With 136 Ω and a 0.34 V drop, a held input (each pin 0.3 V from its rest level) put 1.87 V on the high-side sink at ff_hot, and by the same sum the 0.6 V drop leaves about 1.4 V. The figures other than these come from the first channel's block testbench.

What was simulated
------------------

Every figure in this note comes from the schematic, in block testbenches that were run while the block was designed and are not kept in the repository. The netlist has changed since in places, and the figures of the channel benches in the README take precedence. The block was simulated only together with the level shifter and the VGA: operating points at tt, ss_cold and ff_hot, AC analysis, a 1 GHz sine stepped in amplitude, and held overdrive operating points. Noise, mismatch, the ss_hot and ff_cold corners, the test-mode DAC currents in the termination nodes and layout parasitics were not simulated.
