* phase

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
