* tahr-fda input common-mode range
.include ../ip/tahr_fda_core.spice
.include ../ip/tahr_fda.spice

vdd vdd 0 {vdd}
ibias vdd ibias 20u
vref vref 0 {vref}

* both sides ride on one CM source, so that one alter moves the source CM
vcm cm 0 {vicm}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac 0.5 180
rsp sp gp {rsrc}
rsn sn gn {rsrc}

xdut gp gn outp outn vref ibias 0 0 vdd 0 tahr_fda
clp outp 0 {cload}
cln outn 0 {cload}

.include closed_loop_start.spice

.csparam vicm_nominal = {vicm}
.csparam vref_nominal = {vref}
.csparam vdd_nominal = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

save outp outn

* reference gain at the nominal source CM
ac lin 1 1e6 1e6
let gain_nominal = db(v(outp) - v(outn))
set nominal = $curplot

* output CM over 76 points from 0 to 1.25 VDD
* Two DC sweeps run out from the grid point nearest the nominal source CM, so
* that each follows the working state from there. The grid runs past VDD
* because at 1.32 V the range reaches VDD.
setplot new
set sweep = $curplot
let points = 76
let vicm_step = 1.25 * vdd_nominal / (points - 1)
let start = floor(vicm_nominal / vicm_step + 0.5)
let vicm_start = start * vicm_step
let vicm_top = (points - 1) * vicm_step
let vicm_down = -vicm_step
let vicm_grid = vicm_step * vector(points)
let vocm_grid = vector(points)

dc vcm $&vicm_start 0 $&vicm_down
let vocm_below = (v(outp) + v(outn)) / 2
set below = $curplot
setplot $sweep
dc vcm $&vicm_start $&vicm_top $&vicm_step
let vocm_above = (v(outp) + v(outn)) / 2
set above = $curplot
setplot $sweep

* Sweeps that do not land on the grid fail every bound at the end.
let sweep_points = length({$below}.vocm_below) + length({$above}.vocm_above)
let grid_ok = sweep_points eq points + 1
let k = 0
while k le start
  let vocm_grid[start - k] = {$below}.vocm_below[k]
  let k = k + 1
end
let k = 0
while k lt points - start
  let vocm_grid[start + k] = {$above}.vocm_above[k]
  let k = k + 1
end

* walk of the 1 MHz gain out from the nominal point
* A point passes while the 1 MHz gain stays within 0.1 dB of the nominal one and
* the output CM within 15 mV of Vref. Its margin is the smaller of the two, each
* over its own limit, so it crosses 0 where the first limit is hit. The walk goes
* down to the first failing point and then up the same way, because an operating
* point in the latched state below the range takes seconds.
let gain_grid = vector(points)
let margin = vector(points)
let walked = vector(points) * 0
let count = 0
let k = start
let direction = -1
let running = 1
while running and count lt points
  let source_cm = vicm_grid[k]
  alter vcm dc = $&source_cm
  ac lin 1 1e6 1e6
  let gain_here = db(v(outp) - v(outn))
  set point = $curplot
  setplot $sweep
  let gain_grid[k] = {$point}.gain_here
  destroy $point
  let walked[k] = 1
  let count = count + 1
  let gain_margin = 1 - abs(gain_grid[k] - {$nominal}.gain_nominal) / 0.1
  let margin[k] = 1 - abs(vocm_grid[k] - vref_nominal) / 0.015
  if gain_margin lt margin[k]
    let margin[k] = gain_margin
  end

  let next = k + direction
  if margin[k] le 0 or next lt 0 or next ge points
    let running = 0
    if direction lt 0 and margin[start] gt 0 and start lt points - 1
      let direction = 1
      let next = start + 1
      let running = 1
    end
  end
  let k = next
end

* walked points only, for the plot
let vicm_points = vector(count)
let gain_points = vector(count)
let vocm_points = vector(count)
let j = 0
let k = 0
while k lt points
  if walked[k]
    let vicm_points[j] = vicm_grid[k]
    let gain_points[j] = gain_grid[k]
    let vocm_points[j] = vocm_grid[k]
    let j = j + 1
  end
  let k = k + 1
end
setscale vicm_points
wrdata icmr.txt gain_points vocm_points

* range edges
* Each edge is interpolated between the last passing and the first failing point,
* and an edge that the walk does not reach reads as the end of the grid. A
* failing nominal point gives edges that fail every bound.
let vicm_min_v = 1000
let vicm_max_v = -1000
if margin[start] gt 0 and grid_ok
  let lowest = start
  while lowest gt 0
    if margin[lowest - 1] le 0
      break
    end
    let lowest = lowest - 1
  end
  let highest = start
  while highest lt points - 1
    if margin[highest + 1] le 0
      break
    end
    let highest = highest + 1
  end
  let vicm_min_v = vicm_grid[lowest]
  if lowest gt 0
    let fraction = margin[lowest] / (margin[lowest] - margin[lowest - 1])
    let vicm_min_v = vicm_grid[lowest] - fraction * (vicm_grid[lowest] - vicm_grid[lowest - 1])
  end
  let vicm_max_v = vicm_grid[highest]
  if highest lt points - 1
    let fraction = margin[highest] / (margin[highest] - margin[highest + 1])
    let vicm_max_v = vicm_grid[highest] + fraction * (vicm_grid[highest + 1] - vicm_grid[highest])
  end
end
let gain_nominal_db = {$nominal}.gain_nominal
print gain_nominal_db vicm_min_v vicm_max_v
.endc
.end
