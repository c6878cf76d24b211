* coil: 1 nH differential inductor model
.subckt coil a b sub
L1 a mid 1n $ 1.0 nH differential
R1 mid b 2.01 $ Q = 10 at 3.2 GHz
C1 a sub 50f $ estimated end capacitance to substrate
C2 b sub 50f $ estimated end capacitance to substrate
.ends coil
