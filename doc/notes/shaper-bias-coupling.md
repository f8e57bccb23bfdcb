# Output coupling into the shaper bias and bias noise at the sum nodes

## Failure
With the mirror gates tied straight to ib, the peak gain was 10 % below the value that the loop gain predicted, the peaking time was 1.5 ns longer, and the shaper noise came to 756 e, most of it from the bias diodes and mirrors.

## Cause
The output PMOS of each amp (xm7, 193 fF of gate capacitance) couples the output swing through its Cgd into the ib node. That node also drives the level-sink mirror at the sum node and the sink of the input stage, so the signal came back into the loop as a current. The same path copies the noise of every bias device into the sum nodes, where it reaches the shaper output without passing the CR differentiator.

## Fix
The amp filters ib into the gates of xm7 and of the bias branch through 500 kohm and 8 pF (40 kHz), and filters the gate of its input-stage sink the same way. Each level sink has its own 500 kohm and 13 pF filter (25 kHz). The gain and peaking time then matched the loop-gain estimate, and the shaper noise fell to 442 e. The flicker noise of the bias devices below the filter corner still reaches the output.
