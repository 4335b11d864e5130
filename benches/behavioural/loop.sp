behavioural loop at 5.0 GHz
* design aid for C1, C2 and the pump current; never part of the product netlist
.param vdd=0.7 icp=30u rz=1.3k c1v=40p c2v=2.5p kv=40g f0=4.8g fnom=5g v0=0.35 n=20 step=400p

vdd vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} {4n+step} 20p 20p 1.98n 4n)

* tristate phase detector with a 50 ps reset path
aad [ref fb] [dref dfb] adc
.model adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
ahigh one pullup
.model pullup d_pullup(load=0)
aup one dref null reset up upb flop
adn one dfb null reset dn dnb flop
.model flop d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=5e-12 fall_delay=5e-12)
areset [up dn] reset resetgate
.model resetgate d_and(rise_delay=50e-12 fall_delay=5e-12)
ada [up dn] [vup vdn] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=5e-12 t_fall=5e-12)

* integrating pump into C1, proportional pump into the bias generator's 1/gm
bcp1 0 vctrl i={icp}*(v(vup)-v(vdn))
c1 vctrl 0 {c1v}
ebias vbp_follow 0 vctrl 0 1
rz vbp_follow vbp {rz}
c2 vbp 0 {c2v}
bcp2 0 vbp i={icp}*(v(vup)-v(vdn))

* oscillator phase against the nominal ramp, in output cycles, so that the
* integrator stays small and reltol keeps sub-picosecond edges
bphase 0 phase i={f0-fnom}+{kv}*(v(vbp)-{v0})
cphase phase 0 1
bout out 0 v={vdd/2}*(1+tanh(8*sin(2*pi*(v(phase)+{fnom}*time))))
bfb fb 0 v={vdd/2}*(1+tanh(8*sin(2*pi*(v(phase)+{fnom}*time)/{n})))

.ic v(vctrl)={v0} v(phase)=0
.options reltol=1e-5
.tran 1p 400n 0 2p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat v(ref) v(fb) v(out) v(vctrl) v(vbp)
echo bunsync: analysis done
.endc
.end
