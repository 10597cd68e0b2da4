* PAM4 levels without the logic supply
.include fixture.spice
.include supplies.spice
.include datamode.spice
.include pam4_drive.spice

* drive
* 0.28 Vppd of EMF is the PAM4 bench's drive at tt, about 750 mVpp at the EAM. Each level is held for
* 4 UI with the pattern's 20 ps edges, and the last edge crosses the whole swing.
.param vppd=0.28
vgn vgain 0 {vdd}
vlevels drive 0 pwl(0 -1 142.9p -1 162.9p -0.333333 285.7p -0.333333 305.7p 0.333333 428.6p 0.333333
+ 448.6p 1 571.4p 1 591.4p -1 714.3p -1)

.control
* Stop on a failed operating point instead of falling back to a transient one, and skip the direct
* Newton attempt, which fails from scratch here too.
optran 0 1 1 0 10u 0
save anode eam test xdut.xtest.test_enable xdut.xtest.dac_ref

* run at the corner's VDD_DIG
tran 0.25p 714.3p 0 0.5p
if $sim_status <> 0
  echo "error: the run at the corner's VDD_DIG did not finish"
  quit 1
end
linearize v(anode) v(eam)
let reference = v(anode) - v(eam)
set reference_plot = $curplot

* read the held levels
* Each level is read about 3 ps before the next edge starts, on the 0.25 ps grid.
let level0 = reference[560]
let level1 = reference[1131]
let level2 = reference[1703]
let level3 = reference[2274]
let level_step_mv = 1e3*(level3 - level0)/3
if level_step_mv <= 0
  echo "error: the held levels do not rise"
  quit 1
end

* run again with VDD_DIG at 0 V
alter vdg dc = 0
tran 0.25p 714.3p 0 0.5p
if $sim_status <> 0
  echo "error: the run with VDD_DIG at 0 V did not finish"
  quit 1
end
linearize v(anode) v(eam) v(test) v(xdut.xtest.test_enable) v(xdut.xtest.dac_ref)

* read the test path
let test_mv = 1e3*vecmax(abs(v(test)))
let test_enable_v = vecmax(v(xdut.xtest.test_enable))
let dac_reference_v = vecmax(v(xdut.xtest.dac_ref))

* compare the two runs
let reference = {$reference_plot}.reference
let level_step_mv = {$reference_plot}.level_step_mv
if length(reference) <> length(v(anode))
  echo "error: the two runs have different time grids"
  quit 1
end
let change = v(anode) - v(eam) - reference
let level_change_mv = 1e3*vecmax(abs(change))
let level_change_pct = 100*level_change_mv/level_step_mv
print level_step_mv level_change_mv level_change_pct
print test_mv test_enable_v dac_reference_v
.endc
.end
