VGA
===

The VGA is an npn13G2 differential pair (Nx = 5 each, 6 mA) with a split tail. Each emitter has its own 6 mA npn
sink, and a fixed 265 Ω rppd resistor RE joins the two emitters. A high-voltage NMOS in triode (52 µm by 0.45 µm)
between two 27 Ω rppd resistors sits across RE with its gate on VGAIN and lowers the degeneration to about 98 Ω at
VGAIN = VCC_FE (44 Ω of channel). The resistors leave the MOS about half of the emitter swing, because its channel
resistance rises with its own swing, and across the whole swing it set most of the VGA's compression. A 60 fF MIM
across the emitters sets a peaking zero that does not depend on the corner, and two high-voltage NMOS varactors,
each from one emitter to VPEAK, add 12 to 45 fF of adjustable peaking. The loads are 50 Ω rppd resistors in series
with 400 pH peaking inductors (lumped_inductor, Q = 10 at 14 GHz) to the node TOP. The collector of the pair device
on LSP is VON, so VOP − VON rises with LSP − LSN.

TOP is fed from VCC_FE by a 24 Ω common-mode resistor, which carries both tails and a bleed, and it has 100 pF of
MIM to ground. The bleed sets the output common mode on the law that the output stack needs,

    V_CM = 1.42 V + 0.33 mV/K x T + 0.7 x (VCC_OUT − 3.135 V)

The bias block makes the law's reference current (see the bias note) and sends it as IB_BLEED, and the VGA mirrors
IB_BLEED about 110 times into one sink on TOP (16.2 mA at tt), so that the sink's capacitance stays off the signal nodes. The sink (Nx = 14, 10.5 Ω) sits under a wide
high-voltage NMOS cascode whose gate is on a divider at 0.76 of VCC_FE. The cascode keeps the sink near 0.5 V, since
TOP reaches 1.95 V at VCC_OUT 3.465 V, where the bleed is smallest. A clamp limits the bleed when VCC_OUT is absent, where the law alone would ask for about 100 mA: a copy of the
reference current into 2 kΩ turns on an npn that pulls down the bleed diode. With VCC_OUT at 0 V the bleed is
31 mA at tt and 40 mA at ff_cold (2.8 mA a stripe), and at the law's largest bleed within the supply ranges
(29 mA, ff_cold with VCC_OUT at 3.135 V) the clamp draws under a nanoampere. These four figures are operating points of copies of the headroom bench's
deck with VCC_OUT set by hand, on the netlist of the CI run named in the README, with the extracted core.

The tail and the bleed mirrors each have a reference boost. IB_VGA (IB_BLEED) is copied 1:1 by an npn and scaled up
by an hv PMOS mirror to 0.6 mA (1.6 mA) into a second diode-connected npn, which drives the output devices at
about the same current density.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - LSP, LSN
     - input
     - Pair bases, 1.31 to 1.38 V at rest over the corners.
   * - VOP, VON
     - output
     - Collectors, to the output-stage main pair bases, common mode on the law above.
   * - VGAIN
     - analog input
     - Gain control, 0 to VCC_FE, maximum gain at VCC_FE. Gate load only.
   * - VPEAK
     - analog input
     - Peaking control, 0 to VCC_FE, 1.25 V nominal. Gate load only.
   * - IB_VGA
     - bias input
     - Tail reference, 100 µA at tt into a diode-connected npn with 1.5 kΩ of emitter resistance. Tails of 5.8 mA at tt.
   * - IB_BLEED
     - bias input
     - Bleed reference, 145 µA at tt with VCC_OUT at 3.3 V, same input stage as IB_VGA.
   * - VCC_FE, GND
     - supply
     - 2.5 V front-end supply and ground.

Operating point
---------------

The headroom bench gives the nodes at every corner (table in the BVD core note). The output common mode lies
between 56 mV and 7 mV below the law over the five corners at VCC_OUT 3.135 V and 3.465 V, and it moves by
less than 15 mV over the VCC_FE range at tt. The pair's base-collector junction has 30 mV or more of reverse bias at
rest, and the tails keep 0.40 V or more of VCE.

The gain of the whole channel from the source EMF to the EAM at 1 GHz is 2.18 dB (ss_hot) to 2.82 dB (ff_cold) at maximum gain,
and its bandwidth 20.7 GHz (ss_hot) to 44.5 GHz (ff_cold), with the extracted output core (ac bench). The DC gain from the EMF to OUTP
falls from 1.35 to 1.58 at VGAIN = VCC_FE to 0.50 to 0.54 (about −6 dB) at VGAIN = VCC_FE/4 and below (model
bench, transistor sweeps).

Held overdrive
--------------

With the input held at 1.2 Vppd the device that turns off sees TOP on its collector while its emitter is pulled
down by its own tail through the degeneration. Over the vce bench's held sweep and transients it reaches 1.63 V
(ss_hot) to 1.78 V (ff_cold) with VCC_OUT at 3.465 V. This is above the 1.6 V of the vce_channel row, which stays open (see ``signoff/pending``). A cascode does
not fit, because the pair's collectors sit only about 50 mV above its bases at rest.

What was simulated
------------------

The figures in this note come from the channel benches (headroom, ac, vce) with the extracted output core, on the
netlist of the CI run named in the README, and the gain against VGAIN from the model bench's transistor sweeps in
the same run. The varactor range (VPEAK) was not simulated again after the changes above, and the figures of the
first channel's block testbench were dropped.
