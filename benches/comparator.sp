comparator trim thresholds, with the decision time, gain, kickback and current of its fixture

.include benches/comparator_fixture.spice

* the fixture's transient runs first; the search below alters the trim and hold sources
* and the input step, and runs one short transient a decision
.control
set num_threads=1

* search state lives in the const plot, so that destroy all in the search keeps it
setplot const
let threshold = vector(10)
let measured = 0*vector(10)
let selected = 0
let index = 0
let bits = 0
let level = 0
let low = 0
let high = 0
let middle = 0
let decision = 0
let bracketed = 0
let expected = 0
let upper = 0

* thresholds at codes 0 and 31 for the range, and at codes 1, 16 and 30, each with its upper
* neighbour and in hold, for hold's shift against its own step; an entry of 100 + code is that
* code in hold; each trial is the first decision after the operating point
* a threshold counts only when -16 mv decides low and +16 mv high, because the
* bisection alone would read a threshold outside the window as its nearer end
foreach entry 0 31 1 2 101 16 17 116 30 130
  let selected = $entry
  let bits = selected - 100*floor(selected/100)
  let level = supply*floor(bits/16)
  alter vtrim4 dc = $&level
  let level = supply*(floor(bits/8) - 2*floor(bits/16))
  alter vtrim3 dc = $&level
  let level = supply*(floor(bits/4) - 2*floor(bits/8))
  alter vtrim2 dc = $&level
  let level = supply*(floor(bits/2) - 2*floor(bits/4))
  alter vtrim1 dc = $&level
  let level = supply*(bits - 2*floor(bits/2))
  alter vtrim0 dc = $&level
  let level = supply*floor(selected/100)
  alter vhold dc = $&level

  * window ends; a low decision can read a few nV below 0, and a failed meas leaves -1
  let bracketed = 1
  let expected = 0
  foreach edge -16m 16m
    alter vamplitude dc = $edge
    let cmp_final = -1
    tran 0.5n 1.1u
    meas tran cmp_final find v(cmp) at=1.09u > /dev/null
    let decision = cmp_final
    destroy all
    if decision lt -0.5
      let bracketed = 0
    end
    let upper = decision gt half
    if upper ne expected
      let bracketed = 0
    end
    let expected = 1
  end

  * bisection
  if bracketed
    let low = -16m
    let high = 16m
    repeat 13
      let middle = (low + high)/2
      alter vamplitude dc = $&middle
      let cmp_final = -1
      tran 0.5n 1.1u
      meas tran cmp_final find v(cmp) at=1.09u > /dev/null
      let decision = cmp_final
      destroy all
      if decision lt -0.5
        let bracketed = 0
      end
      if decision gt half
        let high = middle
      else
        let low = middle
      end
    end
  end
  if bracketed
    let threshold[index] = (low + high)/2
    let measured[index] = 1
  end
  let index = index + 1
end

* figures from measured thresholds only
if measured[5]
  let offset_mv = 1000*threshold[5]
  echo "offset_mv = $&offset_mv"
end
let ends = measured[0]*measured[1]
if ends
  let trim_range_mv = 1000*(threshold[1] - threshold[0])
  let trim_step_mv = trim_range_mv/31
  echo "trim_step_mv = $&trim_step_mv"
  echo "trim_range_mv = $&trim_range_mv"
end
let shift = measured[5]*measured[7]
if shift
  let hold_shift_mv = 1000*(threshold[7] - threshold[5])
  echo "hold_shift_mv = $&hold_shift_mv"
end

* hold's shift over the step to the next code, which is where the search must round;
* ngspice divides by zero without an error
let every = measured[5]*measured[6]*measured[7]
if every
  let step = threshold[6] - threshold[5]
  if step ne 0
    let hold_step_ratio = (threshold[7] - threshold[5])/step
    echo "hold_step_ratio = $&hold_step_ratio"
  end
end
let every = measured[2]*measured[3]*measured[4]
if every
  let step = threshold[3] - threshold[2]
  if step ne 0
    let hold_step_ratio_code1 = (threshold[4] - threshold[2])/step
    echo "hold_step_ratio_code1 = $&hold_step_ratio_code1"
  end
end
let every = measured[8]*measured[1]*measured[9]
if every
  let step = threshold[1] - threshold[8]
  if step ne 0
    let hold_step_ratio_code30 = (threshold[9] - threshold[8])/step
    echo "hold_step_ratio_code30 = $&hold_step_ratio_code30"
  end
end
.endc

.end
