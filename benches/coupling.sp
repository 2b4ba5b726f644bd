* coupling: HIT coupled back to IN (second review of the plan, case 1)
*
* The schematic channel with a capacitor {chit} from HIT to IN, standing for the
* coupling that only an extraction of the assembled channel would hold (0.18 fF
* moves 0.32 fC, the whole 2000-electron threshold, when HIT swings 1.8 V).
* A charge {q} at 1 us with {leak}; counts HIT's rising edges in the 3 us after
* the injection. One edge is a clean hit; more is re-firing or chatter.
*   hit_edges   rising edges of HIT after the injection (1 = clean)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 q=1f leak=0 chit=0.18f
.include channel.inc
chitin hit in {chit}
.csparam vddv={vdd}
.save v(hit) v(xch.out2)

.control
set num_threads=1
tran 0.5n 4u 0 1n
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
