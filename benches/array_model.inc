* Bench model of the sensor array, plain R and C: each TX row carries ctx, the finger couples c_a and
* c_b onto the RX line's far end, and the RX and dummy lines are two RC sections of 1 kOhm in all,
* with cp and cd to ground. The deck sets ctx, c_a, c_b, cp and cd.
ctxa tx_a 0 {ctx}
ctxb tx_b 0 {ctx}
cpa tx_a rx_far {c_a}
cpb tx_b rx_far {c_b}
cp1 rx_far 0 {cp / 2}
rrx1 rx_far rx_mid 500
cp2 rx_mid 0 {cp / 2}
rrx2 rx_mid rx 500
cd1 rxd_far 0 {cd / 2}
rrxd1 rxd_far rxd_mid 500
cd2 rxd_mid 0 {cd / 2}
rrxd2 rxd_mid rxd 500
