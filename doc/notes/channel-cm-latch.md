# Common-mode latch at the first operating point

The first channel settled with both outputs and both inputs at vdd and a transimpedance of 0.44 ohm.
A high common mode turns the input pair off, and the folding sinks then pull op and on down, which drives
both outputs further up through Rf. The fixed part of each folding sink carried 0.3 mA, equal to the
PMOS load, so even with the cmfb part cut off the cascode still pulled op down.

The fixed part was cut to 0.1 mA and the cmfb part raised, so that with the pair off the cmfb part alone
decides. The outputs at vdd are no longer a solution, and the startup bench starts the channel from
outputs and inputs preset at vdd at every corner.
