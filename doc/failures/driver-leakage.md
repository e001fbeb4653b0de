# EXC and REF low levels lifted by leakage at ff_hot

At ff_hot the minimum-length output stages left EXC at 110 uV and REF at 72 uV above VSS when
low, because the off PMOS leaks a fraction of a microamp into the on NMOS. That cuts the charge
swing on CX and Cref by 4e-5 to 6e-5 of VDD. The two cuts differ, so they do not cancel and
show up as a small gain and baseline error.

The EXC, ZD and REF output stages now use L = 0.25 um. The EXC stage was widened to 48/12 um to
keep about 110 ohm. The low levels settle to within 3 nV (REF) and 0.7 uV (EXC, still settling through
the 1 kohm sensor) of VSS 150 ns after the edge at every corner.
