## obuf: serializer load was undersized in the bench

The first load inverter (Wn 10, Wp 20 um) took only 40 fF of gate charge per
edge, measured by integrating its input current, so power and edge rate were
optimistic. Fix: Wn 25, Wp 50 um, which measures 94 fF. The bench prints the
measured load beside its figures.
