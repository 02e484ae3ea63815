# Reset released before the ladder had settled at slow

With the integrators leaving reset 12 cycles (375 ns) after bias_en,
integrator_wake at slow had X_Q's common mode 23 mV off vcm at release, and the
wake had no margin left (settle_ns 375). The ladder only starts once ibq is up,
about 150 ns after bias_en at slow, and it then takes some 200 ns; the
comparators' arms pull X_Q towards the ladder until it is there.

The logic now releases reset at cycle 16 and raises data_valid at cycle 26, so
the wake-up takes 803 ns instead of 741 ns, within the 1 us row. The
quantizer's ladder_settled row and integrator_wake follow the later release.
