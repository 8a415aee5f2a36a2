* SUPPLIES
vdriver vdriver 0 {vdd}
vlow low 0 0

* REFERENCE DRIVER INTO THE PFD
vprobe probe 0 pulse(0 {vdd} 1.137n 40p 40p 4.96n 10n)
xprobe1 probe 0 0 vdriver vdriver probeb sky130_fd_sc_hd__inv_2
xprobe2 probeb 0 0 vdriver vdriver probed sky130_fd_sc_hd__inv_4
xpfd probed low up upb dn dnb vdriver 0 pfd
cprobe probed 0 5f

.option method=trap
.control
set num_threads=1
tran 10p 4n 0 10p
let half = v(vdriver)[0] / 2
let tdriver = 0
meas tran tdriver trig v(probe) val=$&half rise=1 targ v(probed) val=$&half rise=1
if tdriver <= 0
  echo "no driver edge"
  quit 1
end
echo "tdriver = $&tdriver"
quit 0
.endc
