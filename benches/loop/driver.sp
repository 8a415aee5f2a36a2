.option method=trap
.control
set num_threads=1

* DRIVER DELAY
* A reference edge at 0.5 ns through the settling deck's kit inverters
setplot const
let tdriver = 0
tran 10p 2n 0 10p
let half = v(vdd)[0] / 2
meas tran tdriver trig v(source) val=$&half rise=1 targ v(ref) val=$&half rise=1
if tdriver <= 0
  echo "no reference driver delay"
  quit 1
end
echo "tdriver = $&tdriver"
quit 0
.endc
