* coupling: HIT coupled back to IN
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=1f leak=0 chit=0.18f
.include channel.inc
chitin hit in {chit}
.csparam vddv={vdd}
.save v(hit) v(xch.out2)

.control
set num_threads=1
tran 0.5n 5u 0 1n
let vh = vddv/2
let n = 0
let tr = -1
let k = 1
while k lt 50
  let tr = -1
  meas tran tr when v(hit)=$&vh rise=$&k td=1u
  if tr lt 1u
    break
  end
  let n = k
  let k = k + 1
end
let hit_edges = n
print hit_edges
.endc
.end
