# Supply step: scope of the miss

The documents gave the supply step as met at tt, ss_cold, ff_cold and ff_hot and missed at
ss_hot, with ff at 1.08 V and 85 C among the misses at the crossings. Read that way, typical
silicon meets the row over the whole supply and temperature range, and that is not so.

The cause was the set of cases behind the statement. The five signoff corners put typical
transistors at 1.2 V and 27 C only, and the seven crossings of make crossings hold no case with
typical transistors at 1.08 V or at 85 C. The response grows at low supply and high temperature
with each process, and at 1.08 V and 85 C both ss (7.98 mV, signoff run on a clean clone of
commit 281ea77) and ff (6.9 mV, make crossings) miss, so the row is missed there with typical
transistors as well.

The fix is in the documents: the pending list, the README's list of unmet rows and the
datasheet's performance table and supply-rejection section now give the miss at 1.08 V and 85 C
with slow, typical and fast transistors. No project run has covered typical transistors at 1.08 V and 85 C, so no
figure is quoted for that case.
