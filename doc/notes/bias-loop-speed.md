# Slow settling of the bias loop

## Symptom

After the start-up device turned off, the output currents approached their final value with a time constant of about 0.8 us, so settling to 1 % took more than 3 us at tt.

## Cause

The four sinks hung on the gate node of the self-biased loop. Their large gates (L = 8 um for output resistance and matching) put about 14 pF on that node and another few picofarads behind the cascode bias resistor. The positive-feedback loop has a gain of about 0.6 at its operating point, which stretches the time constant by a further factor of 2.5.

## Fix

The sinks are driven from a separate output diode (xmno with xrno) fed by a cascoded copy of the pmos mirror. The core devices are smaller, so the loop settles quickly, and the output node settles open loop.
