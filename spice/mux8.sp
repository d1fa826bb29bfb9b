.subckt mux8 d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500 ck1g out vdd vss

* STAGE 1 ON CK250
Xs1a d0 d4 ck250 s1a vdd vss mux2
Xs1b d2 d6 ck250 s1b vdd vss mux2
Xs1c d1 d5 ck250 s1c vdd vss mux2
Xs1d d3 d7 ck250 s1d vdd vss mux2
cws1a s1a vss 3f
cws1b s1b vss 3f
cws1c s1c vss 3f
cws1d s1d vss 3f

* STAGE 2 ON CK500
Xs2a s1a s1b ck500 s2a vdd vss mux2
Xs2b s1c s1d ck500 s2b vdd vss mux2
cws2a s2a vss 3f
cws2b s2b vss 3f

* STAGE 3 ON CK1G
Xs3 s2a s2b ck1g out vdd vss mux2

.ends mux8
