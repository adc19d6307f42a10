* ==============================================================================
* loop.sp    Figures of the loop bench
* ==============================================================================
* The deck names the injected node loop_in and the returned node loop_out.

.control
op
ac dec 40 1k 1g
let loop_gain = -v(loop_out)/v(loop_in)
let gain_db   = db(loop_gain)
let freq      = real(frequency)

* The phase is read as its principal value, because cph unwraps a notch in
* the loaded loop gain by a whole turn.
let phase_deg = 180/pi*ph(loop_gain)
let imag_gain = imag(loop_gain)

* phase margin, 180 degrees from the phase at crossover, within +-180
meas ac f_unity when gain_db=0 fall=1
meas ac phase_unity find phase_deg at=f_unity
let pm_deg = 180 + phase_unity
if pm_deg > 180
  let pm_deg = pm_deg - 360
end
print pm_deg

* gain margin at the first fall through -180 degrees, where the principal
* phase jumps from below -90 to above 90; the gain is interpolated on the
* zero of the imaginary part
let f_180 = 0
let index = 1
while index < length(freq)
  if phase_deg[index - 1] < -90
    if phase_deg[index] > 90
      let share    = imag_gain[index - 1]/(imag_gain[index - 1] - imag_gain[index])
      let f_180    = freq[index - 1] + share*(freq[index] - freq[index - 1])
      let gain_180 = gain_db[index - 1] + share*(gain_db[index] - gain_db[index - 1])
      break
    end
  end
  let index = index + 1
end

* A phase that never reaches -180 degrees in the sweep leaves a gain margin
* of at least the loss at its top frequency, which is printed instead.
if f_180 > 0
  let gm_db = -gain_180
  print f_180
else
  let gm_db = -gain_db[length(gain_db) - 1]
end
print gm_db
.endc
