sequencer as kit cells and as XSPICE primitives, side by side on the same sources
* Both forms of the flow's final netlist see one CLK, EN and BGOOD. Each output's
* edges (crossings of VDDD/2 after the supply ramp) are paired in order, and the
* largest time difference between the forms is printed, with each edge.
.param ten=2.025u tbgood=5.025u tdrop=7.06u tstop=21.1u
.csparam supply={vddd} stop={tstop} analog={vdd}
.include build/seq/sequencer_cells.spice
.include build/seq/sequencer_xspice.spice
* the kit's flip-flops need the charge tolerance and step limit of powerdown.sp
.option method=gear reltol=1e-4 trtol=1 chgtol=1e-16

* supply and sources: 20 ns edges through 2 kOhm; EN and BGOOD switch while CLK is high,
* and the BGOOD drop sits between a falling and the next rising clock edge
VDDD vddd 0 pwl(0 0 1u {vddd})
VCLK clks 0 pulse(0 {vddd} 0 20n 20n 30n 100n)
VEN ens 0 pwl(0 0 {ten} 0 {ten+20n} {vddd})
VBG bgs 0 pwl(0 0 {tbgood} 0 {tbgood+20n} {vddd} {tdrop} {vddd} {tdrop+20n} 0 {tdrop+30n} 0 {tdrop+50n} {vddd})

* each form on its own 2 kOhm feeds, so neither loads the other's inputs
RCLKK clks clkk 2k
RENK ens enk 2k
RBGK bgs bgoodk 2k
RCLKX clks clkx 2k
RENX ens enx 2k
RBGX bgs bgoodx 2k

XKIT clkk enk bgoodk clampk readyk vddd 0 sequencer_cells
XDIG clkx enx bgoodx clampx readyx vddd 0 sequencer
CCLAMPK clampk 0 5f
CREADYK readyk 0 5f
CCLAMPX clampx 0 5f
CREADYX readyx 0 5f
.save v(clampk) v(readyk) v(clampx) v(readyx)

.control
tran 20n $&stop 0 2n uic
* the corner, for the record; the analog supply is not in this deck
echo "vddd_v = $&supply"
echo "vdd_v = $&analog"
let threshold = supply/2
let start = 1.5u
let points = length(time)
let counted = time[1,points-1] gt start
let worst = 0
let mismatch = 0
foreach name clamp ready
  * crossings counted first, so that every measure below finds its edge
  let high = v({$name}k) gt threshold
  let countk = floor(mean(abs(high[1,points-1] - high[0,points-2])*counted)*(points-1) + 0.5)
  let high = v({$name}x) gt threshold
  let countx = floor(mean(abs(high[1,points-1] - high[0,points-2])*counted)*(points-1) + 0.5)
  echo "{$name}_edges_kit = $&countk"
  echo "{$name}_edges_xspice = $&countx"
  if countk ne countx
    let mismatch = mismatch + 1
  end
  let count = countk
  if countx lt countk
    let count = countx
  end
  let edge = 1
  while edge le count
    meas tran tk when v({$name}k)=$&threshold td=$&start cross=$&edge
    meas tran tx when v({$name}x)=$&threshold td=$&start cross=$&edge
    let kit_us = tk*1e6
    let xspice_us = tx*1e6
    let difference_ns = (tx - tk)*1e9
    echo "{$name}_kit_us_$&edge = $&kit_us"
    echo "{$name}_xspice_us_$&edge = $&xspice_us"
    echo "{$name}_difference_ns_$&edge = $&difference_ns"
    if abs(difference_ns) gt worst
      let worst = abs(difference_ns)
    end
    let edge = edge + 1
  end
end
echo "edge_count_mismatches = $&mismatch"
echo "largest_edge_difference_ns = $&worst"
.endc
.end
