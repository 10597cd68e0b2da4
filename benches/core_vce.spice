* Peak VCE of the output core, its inputs overdriven through the VGA's output impedance
* The core alone (extracted when signoff runs it), with the output network, the bias block and the
* EAM load as schematic. Each base is driven from a source through the VGA's load (50 ohm rppd and
* the 400 pH peaking inductor): the VGA's common mode +- 0.30 V, held, then bursts out of the hold and
* back with 12 ps edges; and the held level swept across the whole range.
.include ../spice/lumped_inductor.spice
.include ../spice/bvd_core.spice
.include ../spice/output_network.spice
.include ../spice/bias.spice

.param iph=0.01 veam=5 vcco=3.3 dv=0.30

* supplies
vfe vcc_fe 0 {vdd}
vco vcc_out 0 {vcco}
veb eam 0 {veam}

* bias, with the outputs that feed other blocks each into 5 kohm (0.5 V at 100 uA)
xbias ib_buf ib_ls ib_vga ib_bleed ib_tail ib_out vcc_fe vcc_out 0 bias
rbuf ib_buf 0 5k
rls ib_ls 0 5k
rvga ib_vga 0 5k
rbleed ib_bleed 0 5k

* core under test and its network
xcore vop von colp coln midp midn casbp casbn auxmidp auxmidn auxcb ep en emid auxep auxen 0 bvd_core
xnet colp coln midp midn casbp casbn auxmidp auxmidn auxcb ep en emid auxep auxen outp outn eam ib_tail ib_out vcc_out vcc_fe 0 output_network

* VGA output common mode: 1.42 V, 0.33 mV/K, and 0.7 of VCC_OUT above 3.135 V
bcm cm 0 v = 1.42 + 0.33e-3 * temper + 0.7 * (v(vcc_out) - 3.135)

* drive: sw at +1 holds VOP high, at -1 VON high; a DC sweep of sw crosses every held level
* A burst leaves the hold at 100 ps and returns after its length. The DC value is the hold, so each
* transient starts from the held operating point.
.param polarity=1 burst=1n
vsw sw 0 dc {polarity} pwl(0 {polarity} 100p {polarity} 112p {-polarity} {100p+burst} {-polarity} {112p+burst} {polarity})
bdp srcp 0 v = v(cm) + {dv} * v(sw)
bdn srcn 0 v = v(cm) - {dv} * v(sw)

* VGA output impedance, as in spice/vga.spice
xrlp vop lp 0 rppd w=20e-6 l=3.58e-6 b=0
xlp lp srcp 0 lumped_inductor l=400p q=10 f0=14g
xrln von ln 0 rppd w=20e-6 l=3.58e-6 b=0
xln ln srcn 0 lumped_inductor l=400p q=10 f0=14g

* EAM behind the bond wire, as in benches/fixture.spice
xbond outp anode 0 lumped_inductor l=0.25n q=50 f0=14g cp=10f
ceam anode eam 80f
ieam eam anode {iph}

.control
* collector and emitter of each HBT of the core, in one list; Q13 and Q14 have emitter and base on VOP and VON
set dev = ( q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 )
set coll = ( midn midp coln colp auxmidn auxmidp casbn casbp midp midn )
set emit = ( en ep midn midp auxen auxep auxmidn auxmidp vop von )
let vce_peak_v = 0

* held levels from VON high (sw -1) to VOP high (sw +1)
dc vsw -1 1 0.05
let last = length(v(sw)) - 1
let cm_v = v(cm)[0]
print cm_v
let n = 1
while n <= 10
  let vce = v($coll[$&n]) - v($emit[$&n])
  let von_high = vce[0]
  let vop_high = vce[last]
  let swept = vecmax(vce)
  echo "held_vce_$dev[$&n]_von_high_v = $&von_high"
  echo "held_vce_$dev[$&n]_vop_high_v = $&vop_high"
  echo "swept_vce_$dev[$&n]_v = $&swept"
  if swept > vce_peak_v
    let vce_peak_v = swept
  end
  let n = n + 1
end
let held_vce_v = vce_peak_v
print held_vce_v
foreach node vop von en ep emid midn midp coln colp casbn casbp auxen auxep auxmidn auxmidp auxcb outp
  let von_high = v($node)[0]
  let vop_high = v($node)[last]
  echo "von_high_v_$node = $&von_high"
  echo "vop_high_v_$node = $&vop_high"
end

* bursts of 2, 4 and 10 UI at 28 GBd and 1 ns out of each hold, each run 0.4 ns past its return
set peak = "$&vce_peak_v"
foreach polarity 1 -1
  if $polarity > 0
    set hold = VOP
  else
    set hold = VON
  end
  foreach burst 71.43e-12 142.86e-12 357.14e-12 1e-9
    alterparam polarity = $polarity
    alterparam burst = $burst
    let stop = $burst + 512e-12
    reset
    tran 0.5p $&stop 0 0.5p
    let ps = $burst*1e12
    let vce_peak_v = $peak
    let n = 1
    while n <= 10
      let vce = vecmax(v($coll[$&n]) - v($emit[$&n]))
      echo "burst of $&ps ps from $hold held high: $dev[$&n] peaks at $&vce V"
      if vce > vce_peak_v
        let vce_peak_v = vce
      end
      let n = n + 1
    end
    set peak = "$&vce_peak_v"
  end
end
print vce_peak_v
.endc
.end
