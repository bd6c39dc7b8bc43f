Test buffer loop gain into 50 pF and 1 Mohm
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../ip/test_buffer.spice
* supply for standalone runs, which signoff overrides
.param vdd=1.8

* supply and enable
vsup vsup 0 {vdd}
rsup vsup vdd 1
ven enable 0 {vdd}
ren enable test_en 1k

* input at the reference level
vin in 0 dc 0.13 ac 1

* The pair's well on the supply, where the detector's well hold keeps it at DC
xbuf vdd 0 vdd test_en in out test_buffer
cload out 0 50p
rload out 0 1meg

* The feedback wire is inside the cell, so the loop cannot be opened from here. With unity
* feedback the loop gain is T = H/(1 - H), where H is the closed-loop gain from in to out.
* A copy of the cell with the loop opened by a 1 GH inductor agreed within 0.2 degree.
.control
set num_threads=1
op
ac dec 50 10 1g
let loop = v(out)/v(in)/(1 - v(out)/v(in))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata bufstab.txt loop_db loop_deg

let ugf_hz = -1
let phase_deg = -999
meas ac ugf_hz when loop_db=0 fall=1
if ugf_hz > 0
  meas ac phase_deg find loop_deg at=ugf_hz
  let pm = 180 + phase_deg
else
  let pm = -999
end
let dc_db = loop_db[0]

echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf_hz"
echo "dc_loop_gain_db = $&dc_db"
.endc
.end
