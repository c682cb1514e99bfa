# Photodiode charge law in ngspice

The bench photodiode was first written as a B-source current I = ddt(Q(V)) on the photodiode node. With a small follower on that node, the pixel run at ss_cold stopped at the first reset edge with "Timestep too small". The node then had no real capacitance, and ngspice's truncation-error control does not see the charge inside a ddt() expression.

The charge law is now put on a scaled node: a B-source sets V = 1e14 Q(V) across a real 10 fF capacitor, and a current-controlled source returns that capacitor's current to the photodiode node. The step control then works on a real capacitor. The same pixel runs at tt, ss_cold and ff_hot finish, and the pixel bench (`signoff sim signoff/gritta.toml pixel --corner ss_cold`) uses this model.
