* phase: exactly one flip a half period, whatever the clock's phase (design review R1)
* The harvest bench's first 12.5 ms with the clock's first edge at {clk_at}; `make phase`
* steps it over a clock period (250 us). The bench clock and tone are locked 20:1, so each
* phase is one case of where the clock edges fall against the zero crossings.
* Figures: the fewest and the most FLIP pulses counted in the windows of +-1.25 ms around
* the reversals at 2.5, 5, 7.5 and 10 ms (each must be 1).
.param ip=60u ftone=200 vd_at=0 vh_at=0 rst_at=50u clk_at=125u en_off=1
.include benches/fixture.inc

.control
save v(vdd) v(xk.flip)
tran 1u 11.25m 0 2u
let nmin = 99
let nmax = 0
foreach k 1 2 3 4
  let t1 = $k*2.5e-3 - 1.25e-3
  let t2 = $k*2.5e-3 + 1.25e-3
  let n = 0
  let fl = v(xk.flip)  gt  0.9
  let len = length(fl)
  let i = 1
  let tv = time
  while i < len
    if (fl[i] > fl[i-1]) & (tv[i] >= t1) & (tv[i] < t2)
      let n = n + 1
    end
    let i = i + 1
  end
  echo "half period $k: $&n flips"
  if n < nmin
    let nmin = n
  end
  if n > nmax
    let nmax = n
  end
end
let flips_min = nmin
let flips_max = nmax
print flips_min flips_max
.endc
.end
