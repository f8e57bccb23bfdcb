# The input cascode's gate carried noise into the input branch

ENC rose from 920 to 1300 e at tt when the input cascode's gate (g1c) was fed from an unfiltered
100 uA mirror. The input device's intrinsic gain is only about 17 at L = 0.5 um, so its drain
(held by the cascode's source) converts gate noise on the cascode into input-branch current
through a gds of 2.4 mS.

Fix: g1c is filtered by 20 kohm into 25 pF, which also keeps the fold node's swing from leaving a
slow tail through Cgd. ENC at tt fell to 794 e.
