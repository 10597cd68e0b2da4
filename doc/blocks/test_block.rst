Test block
==========

The test block lets a DC tester step the channel through four input levels and read the output at a slow pin. It contains a 2-bit current-steering DAC on the INP and INN termination nodes, an rppd tap of exactly 1/4 on OUTP, a PMOS source follower that drives TEST, and translators from VDD_DIG levels to VCC_FE levels. Every device that sees more than 1.32 V is an hv MOS, which in this block is every MOS.

The DAC has two segments, 2 mA (D1) and 1 mA (D0), each an hv NMOS sink under a pair of hv NMOS steering switches. A set bit steers its sink to INN, so INP − INN rises with the code. With the inputs open each node sees only its 50 Ω rsil termination, and the four codes give about −150, −50, +50 and +150 mV. Production test must leave INP and INN open, because the DAC is sized for that connection. With 50 Ω sources left on the inputs each node sees 25 Ω, the levels halve, and the steps still read within the limit (row levels_inputs_terminated). The sinks are mirrored from a 200 µA reference that a 7.8 kΩ rppd resistor draws from the enable line into a diode-connected hv NMOS. Its current follows the supply and VGS, so the levels move by −17% to +25% over the corners, while the resistor corners of rppd and rsil largely cancel.

The DAC only sinks. A matched source feeding half the current into each node would have to lift one node above VCC_FE when the inputs are open, which a PMOS from VCC_FE cannot do. The input common mode therefore drops by 25 Ω times the 3 mA total, 75 mV at tt, in every code. The drop is the same in all four codes, so it does not enter the level steps, but it does reduce the VGA tail headroom in test mode.

The tap is four identical 25 kΩ rppd units (w = 2 µm, l = 192 µm), three above the tap node and one below. It loads OUTP with 100 kΩ in every mode, which is 26 µA to 33 µA and less than 1 mV across the 30 Ω back-termination. The follower is an hv PMOS (500 µm / 0.5 µm) with its n-well tied to its source, TEST, and its drain on GND. An hv PMOS current source (200 µm / 2 µm) feeds it 300 µA at tt, mirrored from the DAC reference.

The translators are open-drain. Each input drives the gate of an hv NMOS against a 250 kΩ rhigh pull-up to VCC_FE, and hv inverters restore full VCC_FE levels. The enable pull-down has a second hv NMOS in series whose gate is VDD_DIG, so the enable is low whenever TEN is low or VDD_DIG is absent, whatever the state of the pins. With the enable low the DAC reference resistor has no voltage, a PMOS switch holds the follower source off, and TEST is pulled to 0 V by its load. VDD_DIG connects only to a gate. TRST_N and TSTART each have a 500 kΩ rhigh pull-down to GND.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - INP, INN
     - output (current)
     - Termination nodes of the input buffer. The DAC sinks up to 3 mA in test mode and nothing in data mode.
   * - OUTP
     - input
     - Output pad node, 2.2 V to 3.3 V in test mode. Loaded by the 100 kΩ tap at all times.
   * - TEST
     - output
     - Follower output, 1.17 V to 1.62 V in test mode. Loaded in the benches by 100 kΩ parallel 50 pF.
   * - TEN
     - input, VDD_DIG levels
     - Test enable, active high.
   * - D0, D1
     - input, VDD_DIG levels
     - DAC code, D1 is the MSB.
   * - TRST_N, TSTART
     - input, VDD_DIG levels
     - Sequencer pins. Only the on-chip pull-downs are placed here.
   * - VCC_FE, VDD_DIG, GND
     - supply
     - 2.5 V front-end supply, 1.2 V logic supply (only a gate) and ground.

Operating point at tt
---------------------

The bench puts 50 Ω rsil from each input node to VCC_FE (the inputs open), an ideal source on OUTP, 100 kΩ parallel 50 pF on TEST and 1 kΩ in series with each logic input.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - INP − INN, codes 0 to 3, TEN high
     - −150.4, −50.1, +50.1, +150.4 mV
   * - Input common-mode drop, TEN high
     - 75.2 mV in every code
   * - INP − INN and common-mode shift, TEN low, every code
     - below 1 µV
   * - Tap ratio
     - 0.249999
   * - Follower gain (TEST over tap, OUTP 2.2 V to 3.3 V)
     - 0.9927
   * - Follower gm
     - 3.49 mS
   * - TEST at OUTP 2.2 V and 3.3 V
     - 1.272 V and 1.545 V
   * - VCC_FE current, TEN high
     - 3.81 mA (3.0 mA of it is the DAC current through the terminations)
   * - VCC_FE current, TEN low
     - below 1 nA with D0 and D1 low, 8.3 µA for each D input held high
   * - VDD_DIG current
     - below 1 fA in every state

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Outer and inner levels
     - Common-mode drop
     - Follower gain
     - Follower gm
     - TEST range
   * - tt
     - ±150.4, ±50.1 mV
     - 75.2 mV
     - 0.9927
     - 3.49 mS
     - 1.272 to 1.545 V
   * - ss_cold
     - ±124.8, ±41.6 mV
     - 62.4 mV
     - 0.9923
     - 3.07 mS
     - 1.340 to 1.613 V
   * - ss_hot
     - ±158.7, ±52.9 mV
     - 79.3 mV
     - 0.9916
     - 2.60 mS
     - 1.252 to 1.525 V
   * - ff_cold
     - ±150.3, ±50.1 mV
     - 75.2 mV
     - 0.9933
     - 4.37 mS
     - 1.254 to 1.527 V
   * - ff_hot
     - ±188.5, ±62.8 mV
     - 94.3 mV
     - 0.9927
     - 3.69 mS
     - 1.173 to 1.446 V

The translators' hardest case, VDD_DIG at 1.08 V with VCC_FE at 2.625 V, switched correctly at tt (±163.1 mV outer), ss and ff. With VDD_DIG at 0 V and TEN, D0 and D1 forced to 1.32 V at ff_hot, the DAC offset was below 0.1 µV, TEST stayed at 60 µV and no current flowed in VDD_DIG. Note that the outer level at ff_hot (377 mVppd) is above the 300 mVppd that keeps the output linear at maximum gain, so the levels row should run below maximum gain or the reference should be made supply-independent.

The tap ratio was checked with the kit's rppd mismatch models over 100 samples at tt: the standard deviation is 0.070%, so 3σ is 0.21% against the 0.6% budget, and the worst sample was 0.21%.

A transient at tt with a 200 mV step on OUTP settled TEST to 0.1% 45 ns after the step, and a change from code 0 to code 2 had settled at the input nodes long before the strobe at 750 ns.

Headroom
--------

Minimum voltages at the operating point in test mode, with OUTP at 3.3 V for the follower source and at 2.2 V for the follower.

.. list-table::
   :header-rows: 1

   * - Sink
     - Kind
     - ss_cold (2.375 V, 0 °C)
     - ff_hot (2.625 V, 85 °C)
   * - DAC segments (MSB and LSB)
     - hv NMOS, L = 0.5 µm
     - 0.93 V (VDSAT 0.22 V)
     - 1.12 V (VDSAT 0.29 V)
   * - Follower bias
     - hv NMOS, L = 0.5 µm
     - 1.24 V (VDSAT 0.22 V)
     - 1.53 V (VDSAT 0.29 V)
   * - Follower
     - hv PMOS to GND
     - 1.34 V
     - 1.17 V
   * - Follower source (PMOS, for reference)
     - hv PMOS, L = 2 µm
     - 0.76 V across it (VDSAT 0.28 V)
     - 1.18 V across it (VDSAT 0.38 V)

What was simulated
------------------

Every figure in this note comes from the schematic, in block testbenches that were run while the block was designed and are not kept in the repository. The netlist has changed since in places, and the figures of the channel benches in the README take precedence. The block was simulated alone: operating points for every code with TEN high and low at tt, ss_cold, ss_hot, ff_cold and ff_hot, with VDD_DIG at 1.08 V and VCC_FE at 2.625 V, and with VDD_DIG at 0 V; a DC sweep of OUTP from 2.2 V to 3.3 V for gain and range; a 100-sample rppd mismatch run of the tap at tt; and a settling transient at tt. The input buffer was replaced by its two 50 Ω rsil terminations. MOS mismatch of the follower, the test mode inside the channel, the sequencer, noise and layout parasitics were not simulated.
