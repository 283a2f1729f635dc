# clock_receiver: gain control starved the first stage at fast, hot and low supply

With fast devices at 125 C and 1.14 V on both dies (clock_doublet at fast_hot_low), ck never moved, although the clock lobe at the receiver's pins was 127 mV. The operating point showed the cause. The gain-control stealer was a single nmos whose gate was the peak detector output pk, and at rest pk sat at 0.47 V, above the stealer's own threshold at that corner. The stealer pulled the first-stage reference nref1 down to 0.19 V against 0.55 V for the fixed reference, so the first stage drew almost no current, bn and bp sat at 1.12 V and the chain had no gain. The main lobe at ap, an peaked 98 mV short of the tap trip. The stealer's rest point is vdd less the second stage's load drop less the follower's threshold, and it is compared with a third threshold, so all three move against it at fast devices and high temperature, and the low supply takes away the rest. At the locked slow corner, which is also 125 C, the stealer already took a share of the reference at rest (nref1 at 0.53 V against 0.60 V), and the threshold probe needed 111.7 mV of the 113.9 mV lobe.

The stealer is now driven by a pmos pair that compares pk with a replica, pkr. The replica is a 12u follower, equal to the two 6u peak followers, on a node that a quarter of the reference pulls about 0.7 of the second stage's load drop below vdd through rppd, so the threshold follows the loads, the tail current and the supply, and the followers' thresholds cancel. The pair's tail is 14 uA, and a 6:1 mirror from its replica side steals up to about 80 uA. At rest pk now sits 90 to 118 mV under pkr at all seven corners, and nref1 is at most 49 mV under the fixed reference (at fast_hot_low, against 363 mV before), so at fast_hot_low the receiver gives every edge, with a probe trip of 95.9 mV.

The replica level sets the balance between the probe trip at fast_hot_low and the return-lobe margin where the gain is high. At 0.9 of the load drop the pair already stole at rest at 125 C, and the probe needed 119.5 mV of the 126.6 mV lobe at fast_hot_low. At 0.57 the return lobe at the detectors came within 5 mV of the trip at fast devices with slow passives. A tail sink that held the stealer off below 3.5 uA did not widen the return-lobe margin, and a 10:1 mirror made the loop hunt from cycle to cycle and spread the edges by up to 37 ps. An integrating comparator, with the pair's output on the stealer's gate, hunted too and lost 25 edges at typical.

The change moved the locked corners as below (clock_doublet, delay from the main lobe's peak at the pins to the middle of the ck edge, and the least distance of the return lobe under the trip at the detectors). Every edge still follows the main lobe. The return lobe comes closer to the trip where the stealer used to take current at rest, because the held lobe is now larger there. It stays 30 mV under the trip at fast devices with slow passives (82 mV before). The receiver draws 879 uA at typical, 61 uA more than before, for the replica and the pair.

| Corner | Delay (ps) | Duty error (ps) | Probe trip (mV) | Return lobe under the trip (mV) |
|---|---|---|---|---|
| typical | 249 (260 before) | 1.5 (1.7) | 72.4 (72.4) | 42 (63) |
| slow | 389 (422) | 0.9 (1.7) | 96.0 (111.7) | 114 (120) |
| fast | 181 (189) | 2.8 (2.4) | 64.4 (56.6) | 70 (94) |
