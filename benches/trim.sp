trim search and residual threshold

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* reference clock, 10 MHz with 1 ns edges, from 200 ohm and 50 fF of wire, gated into the slicer clock
vref refsource 0 pulse(0 {vddd} 100n 1n 1n 49n 100n)
rref refsource ref 200
cref ref 0 50f
xgate clk ref vddd vddd 0 sg13g2_and2_1

* filter node: 50 k and 2 pF a side, differential input set from the control section
vcm cm 0 {vdd/2}
vp srcp cm pwl(0 0 1u 0)
esrcn srcn cm srcp cm -1
rp srcp inp 50k
rn srcn inn 50k
cp inp 0 2p
cn inn 0 2p

* trim drivers, kit buffers from vddd, set from the control section
.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
vbit4 bitin4 0 {bit4*vddd}
vbit3 bitin3 0 {bit3*vddd}
vbit2 bitin2 0 {bit2*vddd}
vbit1 bitin1 0 {bit1*vddd}
vbit0 bitin0 0 {bit0*vddd}
xbit4 trim4 bitin4 vddd 0 sg13g2_buf_1
xbit3 trim3 bitin3 vddd 0 sg13g2_buf_1
xbit2 trim2 bitin2 vddd 0 sg13g2_buf_1
xbit1 trim1 bitin1 vddd 0 sg13g2_buf_1
xbit0 trim0 bitin0 vddd 0 sg13g2_buf_1

xdut inp inn clk trim4 trim3 trim2 trim1 trim0 dec vdda 0 slicer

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

* ref edges start at first + k*period
let period = 100n
let first = 100n
let maxstep = 10n

* trim search with the input at zero, as the logic runs it
* the sign comes from trim 0, then bits 3 to 0 are each set and kept while the majority of
* 3 decisions still equals the sign; each trial is a new transient over three ref edges
* the logic samples dec at the next edge, and the sr latch holds it through the precharge, so
* each decision is read 30 ns after its edge and the trial ends before the third precharge
let trial_stop = first + 2.4*period
let weight = 16
let sign = 0
let code = 0
let decided = 0
foreach name bit4 bit3 bit2 bit1 bit0
  setplot const
  if weight < 16
    alterparam $name = 1
    reset
  end
  tran $&maxstep $&trial_stop
  if time[length(time) - 1] < trial_stop - 1n
    echo "error: a trial stopped early"
    quit 1
  end
  let high = v(dec) gt v(vdda)[0]/2
  let votes = 0
  foreach read 0.3 1.3 2.3
    let index = floor(mean(time lt first + $read*period)*length(time) - 0.5)
    let votes = votes + high[index]
  end
  let const.decided = votes gt 1
  setplot const
  if weight eq 16
    let sign = decided
    if sign
      alterparam bit4 = 1
      reset
    end
  else
    if decided eq sign
      let code = code + weight
    else
      alterparam $name = 0
      reset
    end
  end
  let weight = weight/2
end
let trim_code = code*(1 - 2*sign)
echo "code = $&trim_code"

* threshold with the trim applied, by successive approximation over +-8 mV
* the residual lies within a trim step or two of zero, so 9 trials reach a bracket of 31 uV
* each trial starts from an operating point at its level, so the input pole adds no lag
* dec is read 30 ns after the first edge, and the latch regenerates with about 1 ns, so only an
* input far under 1 uV from the threshold could still be undecided then
setplot const
let search_span = 8m
let search_low = -search_span
let search_width = 2*search_span
let trial_stop = first + 0.3*period
let trial = 0
while trial < 9
  setplot const
  let search_width = search_width/2
  let level = search_low + search_width
  let wave = vector(4)
  let wave[0] = 0
  let wave[1] = level/2
  let wave[2] = trial_stop
  let wave[3] = level/2
  alter @vp[pwl] = wave
  tran $&maxstep $&trial_stop
  if time[length(time) - 1] < trial_stop - 1n
    echo "error: a trial stopped early"
    quit 1
  end
  if v(dec)[length(time) - 1] < v(vdda)[0]/2
    let const.search_low = const.level
  end
  let const.trial = const.trial + 1
end
setplot const
if search_low < search_width - search_span or search_low > search_span - 2*search_width
  echo "error: the threshold lies outside +-$&search_span V"
  quit 1
end
let estimate = search_low + search_width/2
set center = "$&estimate"

* fine ramp up and down at 0.03 mV a cycle, the ramp that the figure comes from
* +-0.09 mV leaves room for the bracket, the input lag of 0.03 mV and some chatter, and a ramp
* on which dec does not change both ways is run again over +-0.45 mV
let fine_spans = vector(2)
let fine_spans[0] = 0.09m
let fine_spans[1] = 0.45m
let attempt = 0
while attempt < 2
  setplot const
  let fine_center = $center
  let fine_span = fine_spans[attempt]
  let fine_cycles = fine_span/0.015m
  let fine_start = first - 0.5*period
  let fine_top = fine_start + fine_cycles*period
  let fine_fall = fine_top + period
  let fine_end = fine_fall + fine_cycles*period

  * the tables are read just before each edge, so the run ends 3 ns past the edge after the last
  * decision, before the latch decides again
  let fine_stop = fine_end + 1.5*period + 3n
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

  * dec low at the first edge, high at the top and low again at the end
  let high = v(dec) gt v(vdda)[0]/2
  let before = high[floor(mean(time lt first + 0.4*period)*length(time))]
  let top = high[floor(mean(time lt fine_fall - 0.1*period)*length(time))]
  let after = high[length(time) - 1]
  if before eq 0 and top eq 1 and after eq 0
    let const.attempt = 2
  else
    let const.attempt = const.attempt + 1
    if const.attempt > 1
      echo "error: dec did not change both ways on the fine ramp"
      quit 1
    end
    echo "note: dec did not change both ways over +-$&fine_span V, ramp widened"
  end
end
wrdata trim_ramp.txt v(clk) v(dec) v(srcp) v(srcn) v(vdda) i(vdda)
.endc
.end
