* xl_slice_paper least address setup and CLK low time, written by python3 -m exlatt.benches.address_setup

Vpwr vpwr 0 {vdd}
Xslice a b c d clk g q vpwr 0 xl_slice_paper
Cq q 0 10f

* set by the control block
.param from = 0 to = 0 lead = 0 clk_first = 0 y_first = 0 q_first = 1 walk = 0
.param rise = 0.5n clk_low = 0.35n
.param edge = 100p high = 2.5n g_open = 2n
.param period = {clk_low + high}

* one access
Vclk_access clk_access 0 pwl(
+ 0 {clk_first * vdd} {rise - clk_low - edge / 2} {clk_first * vdd} {rise - clk_low + edge / 2} 0 {rise - edge / 2} 0
+ {rise + edge / 2} {vdd} {rise + high - edge / 2} {vdd} {rise + high + edge / 2} 0)
Vg_access g_access 0 pwl(
+ 0 0 {rise + g_open - edge / 2} 0 {rise + g_open + edge / 2} {vdd} {rise + high - edge / 2} {vdd}
+ {rise + high + edge / 2} 0)
Va_access a_access 0 pwl(
+ 0 {(floor(from / 8) - 2 * floor(from / 16)) * vdd} {rise - lead - edge / 2} {(floor(from / 8) - 2 * floor(from / 16)) * vdd} {rise - lead + edge / 2} {(floor(to / 8) - 2 * floor(to / 16)) * vdd})
Vb_access b_access 0 pwl(
+ 0 {(floor(from / 4) - 2 * floor(from / 8)) * vdd} {rise - lead - edge / 2} {(floor(from / 4) - 2 * floor(from / 8)) * vdd} {rise - lead + edge / 2} {(floor(to / 4) - 2 * floor(to / 8)) * vdd})
Vc_access c_access 0 pwl(
+ 0 {(floor(from / 2) - 2 * floor(from / 4)) * vdd} {rise - lead - edge / 2} {(floor(from / 2) - 2 * floor(from / 4)) * vdd} {rise - lead + edge / 2} {(floor(to / 2) - 2 * floor(to / 4)) * vdd})
Vd_access d_access 0 pwl(
+ 0 {(floor(from / 1) - 2 * floor(from / 2)) * vdd} {rise - lead - edge / 2} {(floor(from / 1) - 2 * floor(from / 2)) * vdd} {rise - lead + edge / 2} {(floor(to / 1) - 2 * floor(to / 2)) * vdd})

* walk of 65 accesses
Vclk_walk clk_walk 0 pulse(0 {vdd} {rise - edge / 2} {edge} {edge} {high - edge} {period})
Vg_walk g_walk 0 pulse(0 {vdd} {rise + g_open - edge / 2} {edge} {edge} {high - g_open - edge} {period})
Va_walk a_walk 0 pwl(
+ 0 0 {rise + 1 * period - lead - edge / 2} 0 {rise + 1 * period - lead + edge / 2} {vdd} {rise + 2 * period - lead - edge / 2} {vdd}
+ {rise + 2 * period - lead + edge / 2} 0 {rise + 4 * period - lead - edge / 2} 0 {rise + 4 * period - lead + edge / 2} {vdd} {rise + 5 * period - lead - edge / 2} {vdd}
+ {rise + 5 * period - lead + edge / 2} 0 {rise + 8 * period - lead - edge / 2} 0 {rise + 8 * period - lead + edge / 2} {vdd} {rise + 9 * period - lead - edge / 2} {vdd}
+ {rise + 9 * period - lead + edge / 2} 0 {rise + 11 * period - lead - edge / 2} 0 {rise + 11 * period - lead + edge / 2} {vdd} {rise + 12 * period - lead - edge / 2} {vdd}
+ {rise + 12 * period - lead + edge / 2} 0 {rise + 16 * period - lead - edge / 2} 0 {rise + 16 * period - lead + edge / 2} {vdd} {rise + 17 * period - lead - edge / 2} {vdd}
+ {rise + 17 * period - lead + edge / 2} 0 {rise + 19 * period - lead - edge / 2} 0 {rise + 19 * period - lead + edge / 2} {vdd} {rise + 20 * period - lead - edge / 2} {vdd}
+ {rise + 20 * period - lead + edge / 2} 0 {rise + 23 * period - lead - edge / 2} 0 {rise + 23 * period - lead + edge / 2} {vdd} {rise + 24 * period - lead - edge / 2} {vdd}
+ {rise + 24 * period - lead + edge / 2} 0 {rise + 26 * period - lead - edge / 2} 0 {rise + 26 * period - lead + edge / 2} {vdd} {rise + 51 * period - lead - edge / 2} {vdd}
+ {rise + 51 * period - lead + edge / 2} 0)
Vb_walk b_walk 0 pwl(
+ 0 0 {rise + 3 * period - lead - edge / 2} 0 {rise + 3 * period - lead + edge / 2} {vdd} {rise + 6 * period - lead - edge / 2} {vdd}
+ {rise + 6 * period - lead + edge / 2} 0 {rise + 10 * period - lead - edge / 2} 0 {rise + 10 * period - lead + edge / 2} {vdd} {rise + 13 * period - lead - edge / 2} {vdd}
+ {rise + 13 * period - lead + edge / 2} 0 {rise + 18 * period - lead - edge / 2} 0 {rise + 18 * period - lead + edge / 2} {vdd} {rise + 21 * period - lead - edge / 2} {vdd}
+ {rise + 21 * period - lead + edge / 2} 0 {rise + 25 * period - lead - edge / 2} 0 {rise + 25 * period - lead + edge / 2} {vdd} {rise + 27 * period - lead - edge / 2} {vdd}
+ {rise + 27 * period - lead + edge / 2} 0 {rise + 28 * period - lead - edge / 2} 0 {rise + 28 * period - lead + edge / 2} {vdd} {rise + 30 * period - lead - edge / 2} {vdd}
+ {rise + 30 * period - lead + edge / 2} 0 {rise + 31 * period - lead - edge / 2} 0 {rise + 31 * period - lead + edge / 2} {vdd} {rise + 34 * period - lead - edge / 2} {vdd}
+ {rise + 34 * period - lead + edge / 2} 0 {rise + 35 * period - lead - edge / 2} 0 {rise + 35 * period - lead + edge / 2} {vdd} {rise + 37 * period - lead - edge / 2} {vdd}
+ {rise + 37 * period - lead + edge / 2} 0 {rise + 46 * period - lead - edge / 2} 0 {rise + 46 * period - lead + edge / 2} {vdd} {rise + 60 * period - lead - edge / 2} {vdd}
+ {rise + 60 * period - lead + edge / 2} 0)
Vc_walk c_walk 0 pwl(
+ 0 0 {rise + 7 * period - lead - edge / 2} 0 {rise + 7 * period - lead + edge / 2} {vdd} {rise + 14 * period - lead - edge / 2} {vdd}
+ {rise + 14 * period - lead + edge / 2} 0 {rise + 22 * period - lead - edge / 2} 0 {rise + 22 * period - lead + edge / 2} {vdd} {rise + 29 * period - lead - edge / 2} {vdd}
+ {rise + 29 * period - lead + edge / 2} 0 {rise + 32 * period - lead - edge / 2} 0 {rise + 32 * period - lead + edge / 2} {vdd} {rise + 36 * period - lead - edge / 2} {vdd}
+ {rise + 36 * period - lead + edge / 2} 0 {rise + 38 * period - lead - edge / 2} 0 {rise + 38 * period - lead + edge / 2} {vdd} {rise + 39 * period - lead - edge / 2} {vdd}
+ {rise + 39 * period - lead + edge / 2} 0 {rise + 41 * period - lead - edge / 2} 0 {rise + 41 * period - lead + edge / 2} {vdd} {rise + 44 * period - lead - edge / 2} {vdd}
+ {rise + 44 * period - lead + edge / 2} 0 {rise + 49 * period - lead - edge / 2} 0 {rise + 49 * period - lead + edge / 2} {vdd} {rise + 52 * period - lead - edge / 2} {vdd}
+ {rise + 52 * period - lead + edge / 2} 0 {rise + 53 * period - lead - edge / 2} 0 {rise + 53 * period - lead + edge / 2} {vdd} {rise + 55 * period - lead - edge / 2} {vdd}
+ {rise + 55 * period - lead + edge / 2} 0 {rise + 58 * period - lead - edge / 2} 0 {rise + 58 * period - lead + edge / 2} {vdd} {rise + 63 * period - lead - edge / 2} {vdd}
+ {rise + 63 * period - lead + edge / 2} 0)
Vd_walk d_walk 0 pwl(
+ 0 0 {rise + 15 * period - lead - edge / 2} 0 {rise + 15 * period - lead + edge / 2} {vdd} {rise + 33 * period - lead - edge / 2} {vdd}
+ {rise + 33 * period - lead + edge / 2} 0 {rise + 40 * period - lead - edge / 2} 0 {rise + 40 * period - lead + edge / 2} {vdd} {rise + 42 * period - lead - edge / 2} {vdd}
+ {rise + 42 * period - lead + edge / 2} 0 {rise + 43 * period - lead - edge / 2} 0 {rise + 43 * period - lead + edge / 2} {vdd} {rise + 45 * period - lead - edge / 2} {vdd}
+ {rise + 45 * period - lead + edge / 2} 0 {rise + 47 * period - lead - edge / 2} 0 {rise + 47 * period - lead + edge / 2} {vdd} {rise + 48 * period - lead - edge / 2} {vdd}
+ {rise + 48 * period - lead + edge / 2} 0 {rise + 50 * period - lead - edge / 2} 0 {rise + 50 * period - lead + edge / 2} {vdd} {rise + 54 * period - lead - edge / 2} {vdd}
+ {rise + 54 * period - lead + edge / 2} 0 {rise + 56 * period - lead - edge / 2} 0 {rise + 56 * period - lead + edge / 2} {vdd} {rise + 57 * period - lead - edge / 2} {vdd}
+ {rise + 57 * period - lead + edge / 2} 0 {rise + 59 * period - lead - edge / 2} 0 {rise + 59 * period - lead + edge / 2} {vdd} {rise + 61 * period - lead - edge / 2} {vdd}
+ {rise + 61 * period - lead + edge / 2} 0 {rise + 62 * period - lead - edge / 2} 0 {rise + 62 * period - lead + edge / 2} {vdd} {rise + 64 * period - lead - edge / 2} {vdd}
+ {rise + 64 * period - lead + edge / 2} 0)

* pins
Bclk clk 0 v = v(clk_walk) * {walk} + v(clk_access) * (1 - {walk})
Bg g 0 v = v(g_walk) * {walk} + v(g_access) * (1 - {walk})
Ba a 0 v = v(a_walk) * {walk} + v(a_access) * (1 - {walk})
Bb b 0 v = v(b_walk) * {walk} + v(b_access) * (1 - {walk})
Bc c 0 v = v(c_walk) * {walk} + v(c_access) * (1 - {walk})
Bd d 0 v = v(d_walk) * {walk} + v(d_access) * (1 - {walk})

* Q starts at the wrong value, so a latch that never opens fails. An inverter drives Q, so the latch's
* storage node is set instead.
.nodeset v(xslice.xlatch.m) = {(1 - q_first) * vdd} v(xslice.y) = {y_first * vdd}

.control
compose table values 1 0 1 1 1 0 0 0 1 0 0 0 1 0 1 1
compose pair_from values 0 2 2 3 3 3 4 4 5 7 8 8 12 14 14 15 15 15
compose pair_to values 1 10 6 11 7 1 6 5 7 5 10 9 13 6 10 7 11 13
compose addresses values 0 8 0 4 12 4 0 2 10 2 6 14 6 2 0 1 9 1 5 13 5 1 3 11 3 7 15 11 15 13 9 13 15 14 10 14 12 8 10 8 9 11 10 11 9 8 12 13 12 14 15 7 5 7 6 4 5 4 6 7 3 2 3 1 0
let missed = 1
* vectors made after a tran go with its plot, so every one that outlives a run is made here
let point = 0
let trial = 0
let failed = 0
let pair = 0
let from = 0
let to = 0
let y_first = 0
let half = 0
let q_read = 0
let low = 0
let period = 0
let access = 0
let wanted = 0
let raise = 0
let clk_low_pairs = 0
let setup_least = missed
let clk_low_least = missed
let errors = 65

* setup sweep
alterparam clk_first = 0
alterparam rise = 0.55n
alterparam clk_low = 0.45n
alterparam y_first = 0
alterparam q_first = 1
let point = 0
while point lt 7
  let trial = 0.3e-9 - point * 0.05e-9
  alterparam lead = $&trial
  let failed = 0
  let pair = 0
  while pair lt length(pair_from)
    let from = pair_from[pair]
    let to = pair_to[pair]
    alterparam from = $&from
    alterparam to = $&to
    reset
    tran 10p 3.3n
    let half = v(vpwr)[0] / 2
    let q_read = -2 * half
    meas tran q_read find v(q) at=3.25n
    let failed = (v(q)[0] lt half) | (abs(q_read) ge half)
    destroy all
    if failed
      break
    end
    let pair = pair + 1
  end
  if failed
    break
  end
  let setup_least = trial
  let point = point + 1
end
if point eq 0
  let setup_least = missed
end

* clk low sweep
alterparam clk_first = 1
alterparam rise = 0.5n
alterparam y_first = 0
alterparam q_first = 1
let point = 0
while point lt 5
  let trial = 0.35e-9 - point * 0.05e-9
  alterparam lead = $&trial
  alterparam clk_low = $&trial
  let failed = 0
  let pair = 0
  while pair lt length(pair_from)
    let from = pair_from[pair]
    let to = pair_to[pair]
    alterparam from = $&from
    alterparam to = $&to
    let y_first = table[from]
    alterparam y_first = $&y_first
    reset
    tran 10p 3.25n
    let half = v(vpwr)[0] / 2
    let q_read = -2 * half
    meas tran q_read find v(q) at=3.2n
    let failed = (v(q)[0] lt half) | (abs(q_read) ge half)
    destroy all
    if failed
      break
    end
    let pair = pair + 1
  end
  if failed
    break
  end
  let clk_low_least = trial
  let point = point + 1
end
if (point eq 0) | (point eq 5)
  let clk_low_least = missed
end

* walk at both figures, CLK low raised until it passes
let clk_low_pairs = clk_low_least
if (setup_least lt missed) & (clk_low_least lt missed)
  let low = clk_low_pairs
  if setup_least gt low
    let low = setup_least
  end
  let raise = 0
  while raise le 4
    let clk_low_least = low + raise * 0.05e-9
    let period = clk_low_least + 2.5e-9
    let q_first = 1 - table[0]
    alterparam walk = 1
    alterparam clk_first = 0
    alterparam rise = 0.5n
    alterparam y_first = 0
    alterparam q_first = $&q_first
    alterparam lead = $&setup_least
    alterparam clk_low = $&clk_low_least
    reset
    let stop = 3.25e-9 + 64 * period
    tran 10p $&stop
    let half = v(vpwr)[0] / 2
    let errors = 0
    let access = 0
    while access lt length(addresses)
      let at = 3.2e-9 + access * period
      let q_read = -2 * half
      meas tran q_read find v(q) at=$&at
      let wanted = table[addresses[access]]
      if abs(q_read - 2 * half * wanted) ge half
        let errors = errors + 1
      end
      let access = access + 1
    end
    destroy all
    if errors eq 0
      break
    end
    let raise = raise + 1
  end
end

let setup_ns = setup_least * 1e9
let clk_low_ns = clk_low_least * 1e9
let pairs_clk_low_ns = clk_low_pairs * 1e9
echo "setup_address_ns = $&setup_ns"
echo "least_clk_low_ns = $&clk_low_ns"
echo "pairs_clk_low_ns = $&pairs_clk_low_ns"
echo "setup_check_errors = $&errors"
.endc
.end
