# Model pulse fit: one pulse cannot separate the shaper from the preamplifier's rise

The pulse model is a CR-RC² of time constant τ0 behind one pole for the preamplifier's rise,
whose time constant grows with Ctot. Fitted to the 10 pF pulse alone at tt, it first returned a
rise of 3 fs and τ0 of 3.8 ns, because the least-squares call got the ngspice time points, which
are not evenly spaced, and the step response was computed as though they were. With the pulse put
on a uniform 0.25 ns grid it converged, but to τ0 and rise both 7.7 ns, since one pulse shape is
nearly the same for any split of the two.

The fit now takes the 2, 10 and 20 pF pulses together, with the rise scaled by Ctot and the
charge gain by the finite loop, so the split is set by how the pulse changes with the detector.
At tt it gives τ0 = 8.3 ns and a 5.9 ns rise at 10 pF. Predictions are taken as ratios to the
10 pF run, so the model's small miss of the peak's height and time there does not carry over.
With that, the 5 pF point and the two time scales came within 5 % in gain, 4 % in peaking time
and 2.5 % in ENC at tt.
