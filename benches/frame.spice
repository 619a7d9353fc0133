* Testbench surroundings shared by the PGA decks

* input common mode, 0.6 to 1.2 V
.param vicm=0.9

* bias from the bench
ibias vdd ibias 10u

* 100 ohm differential source, 50 ohm per side
rsp sp inp 50
rsn sn inn 50

* gain pins through 1 kohm
rg4 g4s g4 1k
rg3 g3s g3 1k
rg2 g2s g2 1k
rg1 g1s g1 1k
rg0 g0s g0 1k

* 2 pF per output
cloadp outp 0 2p
cloadn outn 0 2p
