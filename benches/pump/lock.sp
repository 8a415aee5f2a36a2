.save v(lane)
.option method=trap klu

.control
set num_threads=1
setplot const
let search_target = 800
set search_node = lane
set search_control = vtune
let search_lock = 2
set search_given_band = @BAND@
.endc

.include @ROOT@/benches/search.sp

.control
* FIGURES
setplot const
if search_gain < 20
  echo "pump bench: the search gave no usable gain"
  quit 1
end
echo "band = $&search_band"
echo "vlock_v = $&search_vctrl"
echo "kv_mhz_per_v = $&search_gain"
quit 0
.endc
