moscap testbench: gate capacitance per fin for C1 and C2 as FinFET MOS capacitors

* gate on the loop filter's node, channel and body on vss, one fin each
Vg gate 0 {0.48*vdd}
Nrvt 0 gate 0 0 nmos_rvt l=20n nfin=1
Nlvt 0 gate 0 0 nmos_lvt l=20n nfin=1
Nslvt 0 gate 0 0 nmos_slvt l=20n nfin=1

.control
set num_threads=1

* the kit's DECAPx10_ASAP7_75t_R holds 60 fins of gate in 1.188 um by 0.27 um
let fin_area_um2 = 1.188*0.27/60
let c1 = 200e-12
let c2 = 11e-12

* at the preset level, where the loop locks at every corner to within 30 mV
op
let rvt = 1e18*@nrvt[cgg]
let lvt = 1e18*@nlvt[cgg]
let slvt = 1e18*@nslvt[cgg]
echo "cgg_rvt_af = $&rvt"
echo "cgg_lvt_af = $&lvt"
echo "cgg_slvt_af = $&slvt"
let c1_fins = c1/(1e-18*slvt)
let c2_fins = c2/(1e-18*slvt)
let c1_area = c1_fins*fin_area_um2
let c2_area = c2_fins*fin_area_um2
echo "c1_slvt_fins = $&c1_fins"
echo "c1_slvt_area_um2 = $&c1_area"
echo "c2_slvt_fins = $&c2_fins"
echo "c2_slvt_area_um2 = $&c2_area"

* spread of an slvt capacitor over the usable control range
alter vg = 0.2
op
let bottom = 1e18*@nslvt[cgg]
echo "cgg_slvt_200mv_af = $&bottom"
alter vg = 0.46
op
let top = 1e18*@nslvt[cgg]
echo "cgg_slvt_460mv_af = $&top"
.endc
.end
