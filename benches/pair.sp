* pair.sp  ABBA NMOS pair input offset
* ==========================================================================
* A secant search on operating points moves the differential input vd
* until the drains balance. vos_mv is the offset referred to input A, the
* negative of that vd, so a pair that needs vd = -2 mV reads +2 mV.

* series source of GA, for a known imbalance
.param shift = 0

* 40k drops 0.4 V, so the drains stay 1.2 V above S, far past VDSAT
vdd     vdd     0       {vdd}
itail   s       0       20u
rload_a vdd     da      40k
rload_b vdd     db      40k

* GA = VDD/2 + vd/2 + shift and GB = VDD/2 - vd/2
vcm     cm      0       {vdd / 2}
vdiff   diff    0       0
ea      ina     cm      diff    0   0.5
eb      gb      cm      diff    0   -0.5
vshift  ga      ina     {shift}
xdut    ga gb da db s 0     pair_nfet_abba_w2000_l150

.control
set num_threads=1

* search limits, tolerance on v(da) - v(db)
let limit     = 8
let tolerance = 10u
let bound     = 0.1

* Vectors made here stay in the const plot across the operating points. f
* starts at 1 V, so an operating point that fails never reads as balanced.
let search_steps = 0
let converged    = 0
let vd_last      = 0
let vd           = 1m
let vd_next      = 0
let f            = 1
let f_last       = 1
let change       = 0
op
let f_last = v(da) - v(db)

* secant steps on f(vd) = v(da) - v(db)
while search_steps < limit
  alter vdiff dc = $&vd
  op
  let f = v(da) - v(db)
  let search_steps = search_steps + 1
  if abs(f) < tolerance
    let converged = 1
    break
  end
  let change = f - f_last
  if change = 0
    break
  end
  let vd_next = vd - f * (vd - vd_last) / change
  let vd_last = vd
  let f_last  = f
  let vd      = vd_next
  if vd > bound
    let vd = bound
  end
  if vd < -bound
    let vd = -bound
  end
end

* An unbalanced pair prints no offset and ends the run with an error, so
* the row fails rather than read the last step.
if converged = 0
  echo "pair.sp: drains still apart after $&search_steps of $&limit steps"
  quit 1
end
let vos_mv = -1000 * vd
print vos_mv
print search_steps
.endc

.end
