slicer offset, delay at zero and full-scale trim, and energy

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* reference clock, 10 MHz with 1 ns edges, from 200 ohm and 100 fF of wire, gated into the slicer clock;
* with 50 fF, mismatch sample 13 stopped on a time step too small at the ref node
vref refsource 0 pulse(0 {vddd} 100n 1n 1n 49n 100n)
rref refsource ref 200
cref ref 0 100f
xgate clk ref vddd vddd 0 sg13g2_and2_1

* filter node: 50 k and 2 pF a side, differential input set from the control section
vcm cm 0 {vdd/2}
vp srcp cm pwl(0 0 1u 0)
esrcn srcn cm srcp cm -1
rp srcp inp 50k
rn srcn inn 50k
cp inp 0 2p
cn inn 0 2p

* trim at zero through kit buffers from vddd; the trim benches move it
vbitlow bitlow 0 0
xbit4 trim4 bitlow vddd 0 sg13g2_buf_1
xbit3 trim3 bitlow vddd 0 sg13g2_buf_1
xbit2 trim2 bitlow vddd 0 sg13g2_buf_1
xbit1 trim1 bitlow vddd 0 sg13g2_buf_1
xbit0 trim0 bitlow vddd 0 sg13g2_buf_1

xdut inp inn clk trim4 trim3 trim2 trim1 trim0 dec vdda 0 slicer

* phase detector flip-flop, clocked on the falling edge of ref
xrefinv refn ref vddd 0 sg13g2_inv_1
xflop pd pdn refn dec vddd vddd 0 sg13g2_dfrbp_1

* the operating point would leave the sr latch metastable
.ic v(dec)=0

* with the default charge tolerance a few mismatch samples in a hundred stopped on a time step
* too small, mostly where dec toggles, and a tighter tolerance with a 10 G shunt on every node
* cured every recorded case without moving an offset, at about twice the run time
.option rshunt=1e10 chgtol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(dec) v(srcp) v(srcn) v(vdda) i(vdda)

* schedules are kept in the const plot, which every later plot can read, and results are
* carried from one run to the next as shell variables

* ref edges start at first + k*period, and the input pole is 50 k times 2.03 pF
let period = 100n
let first = 100n
let pole = 101.5n
let maxstep = 10n

* up ramps that narrow in on the threshold, +-30 mV at 2 mV a cycle, then +-1.5 mV at 0.1 mV
let spans = vector(2)
let spans[0] = 30m
let spans[1] = 1.5m
let pass = 0
set center = 0
while pass < 2
  setplot const
  let ramp_center = $center
  let ramp_low = ramp_center - spans[pass]
  let ramp_start = first + 2.5*period
  let ramp_end = ramp_start + 30*period
  let ramp_stop = ramp_end + period
  let ramp_slope = 2*spans[pass]/(ramp_end - ramp_start)
  let wave = vector(6)
  let wave[0] = 0
  let wave[1] = ramp_low/2
  let wave[2] = ramp_start
  let wave[3] = ramp_low/2
  let wave[4] = ramp_end
  let wave[5] = (ramp_center + spans[pass])/2
  alter @vp[pwl] = wave
  tran $&maxstep $&ramp_stop
  if time[length(time) - 1] < ramp_stop - 1n
    echo "error: the ramp stopped early"
    quit 1
  end
  let high = v(dec) gt v(vdda)[0]/2
  let rise_time = vecmin(time + 1 - high)
  if rise_time > ramp_stop
    echo "error: dec did not change on the ramp"
    quit 1
  end
  let edge = first + floor((rise_time - first)/period)*period
  let estimate = ramp_low + (edge - 0.5*period - ramp_start - pole)*ramp_slope
  set center = "$&estimate"
  let const.pass = const.pass + 1
end

* fine ramp up and down across +-0.45 mV at 0.03 mV a cycle, the ramp that the figure comes from
setplot const
let fine_center = $center
let fine_span = 0.45m
let fine_start = first + 3.5*period
let fine_top = fine_start + 30*period
let fine_fall = fine_top + 4*period
let fine_end = fine_fall + 30*period
let fine_stop = fine_end + 2*period
let wave = vector(10)
let wave[0] = 0
let wave[1] = (fine_center - fine_span)/2
let wave[2] = fine_start
let wave[3] = (fine_center - fine_span)/2
let wave[4] = fine_top
let wave[5] = (fine_center + fine_span)/2
let wave[6] = fine_fall
let wave[7] = (fine_center + fine_span)/2
let wave[8] = fine_end
let wave[9] = (fine_center - fine_span)/2
alter @vp[pwl] = wave
tran $&maxstep $&fine_stop
if time[length(time) - 1] < fine_stop - 1n
  echo "error: the fine ramp stopped early"
  quit 1
end
wrdata slicer_ramp.txt v(clk) v(dec) v(srcp) v(srcn) v(vdda) i(vdda)
let high = v(dec) gt v(vdda)[0]/2
let rise_time = vecmin(time + 1 - high)
let fall_time = vecmin(time + high + (time lt fine_top))
if rise_time > fine_top or fall_time > fine_end
  echo "error: dec did not change both ways on the fine ramp"
  quit 1
end
let fine_slope = 2*fine_span/(fine_top - fine_start)
let rise_edge = first + floor((rise_time - first)/period)*period
let fall_edge = first + floor((fall_time - first)/period)*period
let rise_level = fine_center - fine_span + (rise_edge - 0.5*period - fine_start)*fine_slope
let fall_level = fine_center + fine_span - (fall_edge - 0.5*period - fine_fall)*fine_slope
let estimate = (rise_level + fall_level)/2
set center = "$&estimate"

* 5 mV steps about the threshold for the delay
* each step overshoots for one period, so that the input pole reaches the new level at the next edge
setplot const
let step_center = $center
let step_size = 5m
let step_boost = 2*step_size/(1 - exp(-(period - 2n)/pole))
let step_up = first + 3*period + 2n
let step_down = step_up + 4*period
let step_stop = step_down + 4*period
let wave = vector(18)
let wave[0] = 0
let wave[1] = (step_center - step_size)/2
let wave[2] = step_up
let wave[3] = (step_center - step_size)/2
let wave[4] = step_up + 1n
let wave[5] = (step_center - step_size + step_boost)/2
let wave[6] = step_up + period
let wave[7] = (step_center - step_size + step_boost)/2
let wave[8] = step_up + period + 1n
let wave[9] = (step_center + step_size)/2
let wave[10] = step_down
let wave[11] = (step_center + step_size)/2
let wave[12] = step_down + 1n
let wave[13] = (step_center + step_size - step_boost)/2
let wave[14] = step_down + period
let wave[15] = (step_center + step_size - step_boost)/2
let wave[16] = step_down + period + 1n
let wave[17] = (step_center - step_size)/2
alter @vp[pwl] = wave
tran $&maxstep $&step_stop
if time[length(time) - 1] < step_stop - 1n
  echo "error: the steps stopped early"
  quit 1
end
wrdata slicer_step.txt v(clk) v(dec) v(srcp) v(srcn) v(vdda) i(vdda)
.endc
.end
