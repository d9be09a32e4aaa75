# Operating point of every ring run

Each dco bench window started from the held ring's operating point, which ngspice found by dynamic gmin stepping in about 800 Newton iterations, because Newton alone does not converge from zero. That took about 9 s of CPU a window at tt and ff, a third of the bench. Two cheaper routes failed:

- Source stepping alone (gminsteps=0) found the point of band 0 at tt in 88 iterations, but at ff it failed on two of the three windows of band 0, and the transient operating point that ngspice then tried stopped with "Timestep too small". Spice3 gmin stepping with 10 steps failed at ff as well.
- Nodesets from the point of another weight code, or from another cap word with the bank nodes left out, did not converge, and ngspice fell back to gmin stepping.

Nodesets from the point at the same weight code, with the bank nodes and bank bits set for the window's cap word (an enabled capacitor at its main node, a disabled one at ground), converged in 4 iterations. The point matched the one from gmin stepping within 20 uV on every node, device-internal nodes included (tt, band 31 started from the point of band 0).

The dco and model benches now find the held point once a corner for each weight code and start every ring run from it. Where Newton still fails, ngspice falls back to gmin stepping, so a wrong guess costs time and never changes the point.
