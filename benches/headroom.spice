* Headroom at rest
.include fixture.spice
.include supplies.spice
.include datamode.spice
.include hbts.spice

vgn vgain 0 {vdd}
vsp srcp 0 {vdd-0.1}
vsn srcn 0 {vdd-0.1}

.control
op

* scan the entries, seven words each
let count = $#hbt
let n = 1
let vbc_signal_v = -10
let vce_tail_v = 10
set worst_signal = none
set worst_sink = none
while n < count
  let k = n + 1
  set name = $hbt[$&n]
  let role = $hbt[$&k]
  let k = n + 3
  set c = $hbt[$&k]
  let k = n + 4
  set b = $hbt[$&k]
  let k = n + 5
  set e = $hbt[$&k]
  if role = 1
    let vbc = v($b) - v($c)
    if vbc > vbc_signal_v
      let vbc_signal_v = vbc
      set worst_signal = $name
    end
  end
  if role = 2
    let vce = v($c) - v($e)
    if vce < vce_tail_v
      let vce_tail_v = vce
      set worst_sink = $name
    end
  end
  let n = n + 7
end
echo worst signal-path junction: $worst_signal
echo lowest sink: $worst_sink
print vbc_signal_v vce_tail_v

* print the output stack, OUTP side
let stack_col_v = v(xdut.colp)
let stack_va_v = v(xdut.xnet.va)
let stack_casb_v = v(xdut.casbp)
let stack_mid_v = v(xdut.midp)
let stack_base_v = (v(xdut.vop) + v(xdut.von))/2
let stack_emitter_v = v(xdut.ep)
let stack_tail_emitter_v = v(xdut.xnet.et2a)
let stack_auxcb_v = v(xdut.auxcb)
let stack_auxmid_v = v(xdut.auxmidp)
let stack_aux_emitter_v = v(xdut.auxep)
print stack_col_v stack_va_v stack_casb_v stack_mid_v stack_base_v stack_emitter_v stack_tail_emitter_v
print stack_auxcb_v stack_auxmid_v stack_aux_emitter_v

* print the front end, P side
let stack_input_v = v(inp)
let stack_follower_v = v(xdut.fop)
let stack_vga_base_v = v(xdut.lsp)
let stack_vga_emitter_v = v(xdut.xvga.ep)
let stack_vga_top_v = v(xdut.xvga.top)
print stack_input_v stack_follower_v stack_vga_base_v stack_vga_emitter_v stack_vga_top_v
.endc
.end
