nepsync loop on behavioural oscillator and divider
.include $ROOT/spice/pll.spice
.include $ROOT/benches/behavioural/oscillator.spice
.include $ROOT/benches/behavioural/divider.spice

* Two loops run side by side. Loop a has the behavioural oscillator and divider, loop b the behavioural
* oscillator with the transistor divider. Each starts at its lock voltage with the reference 300 ps ahead.
.param flock=800e6 vlock=0.85 kv=240e6

* SUPPLIES
vdd vdd 0 {vdd}
vdriver vdriver 0 {vdd}

* STATIC CODES
* N = 8, icp = k N = 24 with the logic's reset gain k = 3, all rings on
vhigh high 0 {vdd}
vlow low 0 0
vhold hold 0 0

* LOOP A
vsourcea sourcea 0 pulse(0 {vdd} 1 40p 40p 4.96n 10n)
xdrivea1 sourcea 0 0 vdriver vdriver sourceab sky130_fd_sc_hd__inv_2
xdrivea2 sourceab 0 0 vdriver vdriver refa sky130_fd_sc_hd__inv_4
xcorea refa fba low low low high high low hold 0 0 vctrla upa dna reference_delayeda feedback_delayeda nbiasa vdd vdd 0 pll_core
xarraya vctrla low low low high high high high nbiasa tapa0 tapa1 tapa2 tapa3 fbclka vdd 0 behavioural_array
+ flock={flock} vlock={vlock} kv={kv}
xdividera fbclka fba vdd 0 behavioural_divider n=8

* LOOP B
vsourceb sourceb 0 pulse(0 {vdd} 1 40p 40p 4.96n 10n)
xdriveb1 sourceb 0 0 vdriver vdriver sourcebb sky130_fd_sc_hd__inv_2
xdriveb2 sourcebb 0 0 vdriver vdriver refb sky130_fd_sc_hd__inv_4
xcoreb refb fbb low low low high high low hold 0 0 vctrlb upb dnb reference_delayedb feedback_delayedb nbiasb vdd vdd 0 pll_core
xarrayb vctrlb low low low high high high high nbiasb tapb0 tapb1 tapb2 tapb3 fbclkb vdd 0 behavioural_array
+ flock={flock} vlock={vlock} kv={kv}
xdividerb fbclkb high high fbb vdd 0 divider

* REPLICA DRIVER
vprobe probe 0 pulse(0 {vdd} 5.137n 40p 40p 4.96n 10n)
xprobe1 probe 0 0 vdriver vdriver probeb sky130_fd_sc_hd__inv_2
xprobe2 probeb 0 0 vdriver vdriver probed sky130_fd_sc_hd__inv_4
xprobepfd probed low probeup probeupb probedn probednb vdriver 0 pfd
cprobe probed 0 5f

.ic v(vctrla)={vlock} v(xcorea.xfilter.zero)={vlock} v(vctrlb)={vlock} v(xcoreb.xfilter.zero)={vlock}
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let offset = 300e-12

* FIRST FEEDBACK EDGES
tran 20p 30n 0 20p
let half = v(vdd)[0] / 2
let firsta = 0
let firstb = 0
let driver = 0
meas tran firsta when v(fba)=$&half rise=1
meas tran firstb when v(fbb)=$&half rise=1
meas tran driver trig v(probe) val=$&half rise=1 targ v(probed) val=$&half rise=1
if firsta <= 0
  echo "no feedback edge in loop a"
  quit 1
end
if firstb <= 0
  echo "no feedback edge in loop b"
  quit 1
end
let delaya = firsta - offset - driver
let delayb = firstb - offset - driver
let supply = v(vdd)[0]
alter @vsourcea[pulse] = [ 0 $&supply $&delaya 40p 40p 4.96n 10n ]
alter @vsourceb[pulse] = [ 0 $&supply $&delayb 40p 40p 4.96n 10n ]

* CLOSED LOOPS
tran 20p 1u 0 20p
wrdata behavioural_a.dat v(refa) v(fba) v(vctrla)
wrdata behavioural_b.dat v(refb) v(fbb) v(vctrlb)
quit 0
.endc
.end
