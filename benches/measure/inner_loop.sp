* ==============================================================================
* inner_loop.sp    Loop gain by double injection at a break
* ==============================================================================
* The deck breaks the loop between brk_x (the side that drives the loop
* forward) and brk_y (the side that returns it), with Vbrk from brk_y to
* brk_x and Ibrk into brk_x. Both are ac 0 in the deck. Voltage and current
* injection are combined, so the result holds whatever the impedances at the
* break.

.control
op

* voltage injection
alter @vbrk[acmag] = 1
alter @ibrk[acmag] = 0
ac dec 40 10k 1g
let gain_v = -v(brk_y)/v(brk_x)

* current injection
alter @vbrk[acmag] = 0
alter @ibrk[acmag] = 1
ac dec 40 10k 1g
let gain_i = -i(vbrk)/(i(vbrk) + @ibrk[acmag])

let loop_gain = (ac1.gain_v*gain_i - 1)/(ac1.gain_v + gain_i + 2)
let gain_db   = db(loop_gain)
let phase_deg = 180/pi*ph(loop_gain)
let inner_peak_db = vecmax(gain_db)
print inner_peak_db

* A loop whose gain never reaches 0 dB has no crossover and cannot ring, so
* its margin is the full 180 degrees.
if inner_peak_db < 0
  let inner_pm_deg = 180
else
  meas ac f_unity when gain_db=0 fall=last
  meas ac phase_unity find phase_deg at=f_unity
  let inner_pm_deg = 180 - abs(phase_unity)
  let inner_fu_mhz = f_unity/1e6
  print inner_fu_mhz
end
print inner_pm_deg
.endc
