trim range at full scale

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

* ref edges start at first + k*period, and the input pole is 50 k times 2.03 pF
let period = 100n
let first = 100n
let pole = 101.5n
let maxstep = 10n

* threshold at zero trim, then the move at full-scale trim of each sign
foreach setting 0 1 2
  setplot const
  if $setting = 0
    set table = trim_ramp_zero.txt
  end
  if $setting = 1
    alterparam bit3 = 1
    alterparam bit2 = 1
    alterparam bit1 = 1
    alterparam bit0 = 1
    reset
    set table = trim_ramp_pos.txt
  end
  if $setting = 2
    alterparam bit4 = 1
    reset
    set table = trim_ramp_neg.txt
  end

  * threshold by successive approximation over +-32 mV, 11 trials to 31 uV
  * each trial starts from an operating point at its level, so the input pole adds no lag
  * dec is read 30 ns after the first edge, and the latch regenerates with about 1 ns, so only an
  * input far under 1 uV from the threshold could still be undecided then
  setplot const
  let search_span = 32m
  let search_low = -search_span
  let search_width = 2*search_span
  let trial_stop = first + 0.3*period
  let trial = 0
  while trial < 11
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
  wrdata $table v(clk) v(dec) v(srcp) v(srcn) v(vdda) i(vdda)

  * 5 mV steps about each full-scale threshold for the decision delay
  * each step overshoots for one period, so that the input pole reaches the new level at the next edge
  * two decisions go ahead of each step, as the delay depends on the decisions before it
  if $setting > 0
    if $setting = 1
      set table = trim_step_pos.txt
    else
      set table = trim_step_neg.txt
    end
    setplot const
    let step_center = $center
    let step_size = 5m
    let step_boost = 2*step_size/(1 - exp(-(period - 2n)/pole))
    let step_up = first + period + 2n
    let step_down = step_up + 2*period
    let step_stop = step_down + 1.2*period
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
    wrdata $table v(clk) v(dec) v(srcp) v(srcn) v(vdda) i(vdda)
  end
end
.endc
.end
