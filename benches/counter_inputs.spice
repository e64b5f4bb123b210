* Reset pulse and preset sources of the counter, from the parameters vdd and b0 ... b9 of the including deck.
* Both the co-simulated counter's hookup and the bounce bench's transistor counter take them from here.
vrst_n rst_n 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 5n 0 5.2n {vdd})
vpre9 pre9 0 {b9*vdd}
vpre8 pre8 0 {b8*vdd}
vpre7 pre7 0 {b7*vdd}
vpre6 pre6 0 {b6*vdd}
vpre5 pre5 0 {b5*vdd}
vpre4 pre4 0 {b4*vdd}
vpre3 pre3 0 {b3*vdd}
vpre2 pre2 0 {b2*vdd}
vpre1 pre1 0 {b1*vdd}
vpre0 pre0 0 {b0*vdd}
