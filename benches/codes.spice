* Static gain pins for the AC decks, set by the control loop through alterparam
.param code=0
vg4 g4s 0 {vdd*floor(code/16)}
vg3 g3s 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vg2 g2s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vg1 g1s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vg0 g0s 0 {vdd*(code - 2*floor(code/2))}
