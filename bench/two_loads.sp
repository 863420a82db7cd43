* sdl_and2_1 driving pair A of two precharging sdl_and2_1 loads
* The driver evaluates with AH high, and its pair B picks the rising output. The other
* output is the low rail, which the loads' precharge current pulls up.
.param qhrise=0 bcase=0
XDRV DAH DAL DBH DBL CLKB QH QL VDD 0 sdl_and2_1
XLOAD1 QH QL LBH LBL VDD LQH1 LQL1 VDD 0 sdl_and2_1
XLOAD2 QH QL LBH LBL VDD LQH2 LQL2 VDD 0 sdl_and2_1
CLQH1 LQH1 0 2f
CLQL1 LQL1 0 2f
CLQH2 LQH2 0 2f
CLQL2 LQL2 0 2f
VDD VDD 0 {vdd}
VCK CLKB 0 PWL(0 {vdd} 0.5n {vdd} 0.54n 0)
VDAH DAH 0 {vdd}
VDAL DAL 0 0
VDBH DBH 0 {vdd*qhrise}
VDBL DBL 0 {vdd*(1-qhrise)}
* loads' pair B: 0 empty, 1 resolved low, 2 resolved high
VLBH LBH 0 {bcase==2 ? vdd : 0}
VLBL LBL 0 {bcase==1 ? vdd : 0}
.tran 1p 2.5n
.control
* keep the worst case in variables, because each run's vectors stay in its own plot
set peak_worst = 0
set bump_worst = 0
set settled_worst = 0
set delay_worst = 0
set high_least = 2
* cases are named by the driver's low rail and the loads' pair B
foreach rise 0 1
  foreach pairb 0 1 2
    alterparam qhrise=$rise
    alterparam bcase=$pairb
    if $rise eq 0
      set low = qh
      set high = ql
    else
      set low = ql
      set high = qh
    end
    if $pairb eq 0
      set state = empty
    end
    if $pairb eq 1
      set state = low
    end
    if $pairb eq 2
      set state = high
    end
    reset
    run
    set label = {$low}_b_{$state}

    * judge the low rail from 300 ps after CLKB's 50% fall (0.52 ns), once the driver has resolved
    * The bump while the driver's own pull-down is still turning on is printed apart.
    * Samples outside a window are set to -VDD so that vecmax skips them.
    let supply = v(vdd)[0]
    let window = time ge 0.82n
    let peak = vecmax(v($low) * window - supply * (1 - window)) / supply
    let evaluation = time ge 0.52n
    let bump = vecmax(v($low) * evaluation - supply * (1 - evaluation)) / supply
    let last = length(time) - 1
    let settled = v($low)[last] / supply
    let high_level = v($high)[last] / supply
    echo "peak_$label = $&peak"
    echo "settled_$label = $&settled"
    if peak > $peak_worst
      set peak_worst = "$&peak"
    end
    if bump > $bump_worst
      set bump_worst = "$&bump"
    end
    if settled > $settled_worst
      set settled_worst = "$&settled"
    end
    if high_level < $high_least
      set high_least = "$&high_level"
    end

    * CLKB falling to the rising output, both at half the supply
    let half = supply / 2
    meas tran delay_$label trig v(clkb) val=$&half fall=1 targ v($high) val=$&half rise=1
    let delay = delay_$label * 1e12
    if delay > $delay_worst
      set delay_worst = "$&delay"
    end
  end
end
echo "low_rail_peak = $peak_worst"
echo "low_rail_settled = $settled_worst"
echo "low_rail_bump = $bump_worst"
echo "high_rail_settled = $high_least"
echo "rise_delay_ps = $delay_worst"
.endc
.end
