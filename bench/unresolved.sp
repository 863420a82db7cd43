* sdl_and2_1 evaluating with an input pair not yet resolved
* Pair B is resolved (BH high) during precharge. CLKB falls and AH rises with the same
* 40 ps edge, and tlate runs from CLKB's 50% point (1.02 ns) to AH's 50% point.
.param tlate=0 bempty=0
X1 AH AL BH BL CLKB QH QL VDD 0 sdl_and2_1
CQH QH 0 5f
CQL QL 0 5f
VDD VDD 0 {vdd}
VCK CLKB 0 PWL(0 {vdd} 1n {vdd} 1.04n 0 3n 0 3.04n {vdd})
VBH BH 0 PWL(0 0 0.2n 0 0.24n {vdd*(1-bempty)})
VBL BL 0 0
VAH AH 0 PWL(0 0 {1n+tlate} 0 {1.04n+tlate} {vdd})
VAL AL 0 0
.tran 1p 3n
.control
* 400 ps early, at the edge, 50 ps and 200 ps late: peak of QL, which must stay low
foreach late -400p 0 50p 200p
  alterparam tlate=$late
  reset
  run
  let frac = vecmax(v(ql)) / v(vdd)[0]
  if $late eq '-400p'
    echo "wrong_rail_early400 = $&frac"
  end
  if $late eq '0'
    echo "wrong_rail_edge = $&frac"
  end
  if $late eq '50p'
    echo "wrong_rail_late50 = $&frac"
  end
  if $late eq '200p'
    echo "wrong_rail_late200 = $&frac"
  end
end

* finding R1: AH high and pair B empty through evaluation; both outputs rise
alterparam tlate=-400p
alterparam bempty=1
reset
run
let last = length(v(qh)) - 1
let both = min(v(qh)[last], v(ql)[last]) / v(vdd)[0]
echo "both_high_b_empty = $&both"
.endc
.end
