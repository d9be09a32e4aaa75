.subckt tdc_sampler n0 n1 n2 n3 n4 n5 n6 n7 n8 fref_s state0 state1 state2 state3 state4 state5 state6 state7 state8 vdd vss

* NODE PAIRS
Xflop0 n0 n1 fref_s state0 vdd vss sample_flop
Xflop1 n1 n2 fref_s state1 vdd vss sample_flop
Xflop2 n2 n3 fref_s state2 vdd vss sample_flop
Xflop3 n3 n4 fref_s state3 vdd vss sample_flop
Xflop4 n4 n5 fref_s state4 vdd vss sample_flop
Xflop5 n5 n6 fref_s state5 vdd vss sample_flop
Xflop6 n6 n7 fref_s state6 vdd vss sample_flop
Xflop7 n7 n8 fref_s state7 vdd vss sample_flop
Xflop8 n8 n0 fref_s state8 vdd vss sample_flop
.ends
