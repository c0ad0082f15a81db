* comparator_offset: offset of one comparator alone, its signal difference stepped through the threshold both ways

* Steps of 0.1 mV need the hold nodes resolved far more finely than the default reltol of 1e-3 allows.
.option reltol=1e-4

* SUPPLY
vsupply vdd 0 {vdd}

* CLOCK
* Rising edges, and so decisions, fall at (k + 1/2) periods.
vclock clk 0 pulse(0 {vdd} 195.2125n 0.2n 0.2n 195.1125n 390.625n)

* INPUTS
* The references sit one quantizer step apart about the common mode. The signal difference changes once a
* cycle, 5 ns after each falling edge, so the hold capacitors track each level for the whole low phase.
vinput_p source_p 0 pwl(0 {vref} 1u {vref})
vinput_n source_n 0 pwl(0 {vref} 1u {vref})
rsource_p source_p inp 100 $ summer output
rsource_n source_n inn 100 $ summer output
vreference_p source_refp 0 {vref + 0.4/7}
vreference_n source_refn 0 {vref - 0.4/7}
rreference_p source_refp refp 1k $ ladder tap
rreference_n source_refn refn 1k $ ladder tap

* COMPARATOR
xcomparator vdd 0 clk inp inn refp refn q qb comparator
cload_q q 0 5f $ retiming latch input
cload_qb qb 0 5f $ retiming latch input

.control
set num_threads=1

let period = 390.625e-9
let reference = 0.8/7            $ REFP - REFN
let coarse_step = 0.5e-3
let coarse_levels = 41           $ +-10 mV about the reference difference
let fine_step = 0.1e-3
let fine_levels = 21             $ +-1 mV about the coarse flip, each way
let lead = 2                     $ cycles at the first level
let levels = vector(2*fine_levels)
let decisions = vector(2*fine_levels)
let count = coarse_levels
let half = 0
let common = 0
let flip = 0
let found = 0
let pass = 0
let j = 0
let k = 0
let tstop = 0
let rising = 0
let falling = 0
let found_rising = 0
let found_falling = 0
let offset_mv = 0
let hysteresis_mv = 0

* COARSE LEVELS
* One rising ramp finds the flip within 0.5 mV, and the fine pass is centred on it.
let levels[0] = reference - 10e-3
let j = 1
while j < count
  let levels[j] = levels[0] + j*coarse_step
  let j = j + 1
end

op
let common = v(source_p)
save q clk

while pass < 2
  * STEPPED LEVELS
  let ramp_p = vector(4*count)
  let ramp_n = vector(4*count)
  let ramp_p[1] = common + levels[0]/2
  let ramp_n[1] = common - levels[0]/2
  let j = 1
  while j < count
    let edge_time = (lead + j)*period + 5e-9
    let ramp_p[4*j - 2] = edge_time - 0.5e-9
    let ramp_p[4*j - 1] = common + levels[j - 1]/2
    let ramp_p[4*j] = edge_time + 0.5e-9
    let ramp_p[4*j + 1] = common + levels[j]/2
    let ramp_n[4*j - 2] = edge_time - 0.5e-9
    let ramp_n[4*j - 1] = common - levels[j - 1]/2
    let ramp_n[4*j] = edge_time + 0.5e-9
    let ramp_n[4*j + 1] = common - levels[j]/2
    let j = j + 1
  end
  let tstop = (lead + count)*period
  let ramp_p[4*count - 2] = tstop
  let ramp_p[4*count - 1] = ramp_p[4*count - 3]
  let ramp_n[4*count - 2] = tstop
  let ramp_n[4*count - 1] = ramp_n[4*count - 3]
  alter @vinput_p[pwl] = ramp_p
  alter @vinput_n[pwl] = ramp_n

  tran 0.1n $&tstop 0 2n
  let half = 0.5*vecmax(v(clk))

  * DECISIONS
  * Q is read 150 ns after each rising edge, long after the slowest decision.
  let j = 0
  while j < count
    let read_time = (lead + j + 0.5)*period + 150e-9
    meas tran level_now find v(q) at=$&read_time
    let decisions[j] = level_now gt half
    let j = j + 1
  end

  if pass = 0
    if (decisions[0] > 0) or (decisions[count - 1] < 1)
      echo comparator_offset: the flip lies outside +-10 mV of the reference difference
      let flip_not_found = missing_vector
      quit
    end
    let j = 1
    while j < count
      if (found = 0) and (decisions[j] > 0)
        let flip = 0.5*(levels[j - 1] + levels[j])
        let found = 1
      end
      let j = j + 1
    end

    * Rising then falling, each through +-1 mV of the coarse flip
    let count = 2*fine_levels
    let j = 0
    while j < fine_levels
      let levels[j] = flip - 1e-3 + j*fine_step
      let levels[fine_levels + j] = flip + 1e-3 - j*fine_step
      let j = j + 1
    end
  end
  let pass = pass + 1
end

* FINE FLIPS
* Each direction's flip lies midway between the last level before the change and the first after it.
let j = 1
while j < fine_levels
  if (found_rising = 0) and (decisions[j] > 0) and (decisions[j - 1] < 1)
    let rising = 0.5*(levels[j - 1] + levels[j])
    let found_rising = 1
  end
  let k = fine_levels + j
  if (found_falling = 0) and (decisions[k] < 1) and (decisions[k - 1] > 0)
    let falling = 0.5*(levels[k - 1] + levels[k])
    let found_falling = 1
  end
  let j = j + 1
end
if (found_rising = 0) or (found_falling = 0) or (decisions[0] > 0) or (decisions[2*fine_levels - 1] > 0)
  echo comparator_offset: a fine pass did not cross the threshold cleanly
  let flip_not_found = missing_vector
  quit
end

* FIGURES
let offset_mv = 1000*(0.5*(rising + falling) - reference)
let hysteresis_mv = 1000*(rising - falling)
echo offset_mv = $&offset_mv
echo hysteresis_mv = $&hysteresis_mv
.endc

.end
