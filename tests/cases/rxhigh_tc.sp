* kf_rxhigh temperature check: the wrapper and the plain kit device, 1 V across each
* (PDK_ROOT and the cell path are filled in by tests/test_rxhigh_tc.py)
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {CELL}
vw a 0 1
xw a 0 0 kf_rxhigh w=0.69 l=20
vk b 0 1
xk b 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=20
.control
foreach t 0 25 70
  set temp = $t
  op
  let rw = -1/i(vw)
  let rk = -1/i(vk)
  echo "rw_$t = $&rw"
  echo "rk_$t = $&rk"
end
.endc
.end
