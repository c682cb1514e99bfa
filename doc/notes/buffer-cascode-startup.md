# Bootstrapped cascode lock-up

The first version of the bootstrapped cascode took its gate from the output (out through a 300 kOhm resistor to a sink). At tt the follower testbench found out at the supply and the pair off. With out high, the cascode gate was high, the pair drains rose to the tail and the pair carried no current, so nothing pulled out down. The hand-run loop-gain deck at tt failed on the same operating point.

We took the cascode gate from the tail node instead, through XRSH and the diode XMCD. If out or inn is high, the other half of the pair still sets the tail, so the cascode gate stays one shift below it and the pair conducts. The bleed sink XMSK gets its gate from its own bias branch (XMNB, XMND) and not from the first stage, so it runs from power-up.
