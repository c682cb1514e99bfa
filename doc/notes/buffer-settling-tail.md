# Buffer settling tail

With the bootstrapped cascode and the L 4 tail in place, the settle testbench at ss_cold gave 0.19 mV at 1 us and the sharing testbench at tt 6.02 fF, against 0.055 mV and a static input capacitance near 3 fF. A hand-run step response of the settle deck showed two causes:

- A falling input step left the cascode gate behind (200 kOhm of XRSH against about 1.5 pF of cascode gate), which cut the pair off and gave an 18 mV overshoot at 0.5 us.
- The input step kicks the bias line through the Cgd of the tail units (7 units of W 80 at the time). The line recovers through the diode and RF with a time constant near 0.6 us. While the tail current recovers, VSG of the pair moves, and the gate charge that moves with it lands on the held capacitor.

The sharing testbench counts such a tail as input capacitance, because the shared level is read 1 us after the share switch closes.

We added XCB (2 pF from tail to the cascode gate), halved the tail unit width to W 40 at L 4, and cut RF from about 28 kOhm to about 5 kOhm. RF no longer filters much, since the 9 pF of tail gate on the line does that already. The settle testbench then gave 0.10, 0.096 and 0.054 mV at tt, ss_cold and ff_hot (`signoff sim signoff/gritta.toml settle --corner C`), and the sharing figure at tt was 4.29 fF. With the changes of the large-step note it gives 0.145, 0.104 and 0.096 mV, and 4.28 fF.
