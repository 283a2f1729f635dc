# clock_receiver: return lobe taken for the main lobe under mismatch

With the kit's mismatch models, 20 fixed seeds a corner, the forwarded clock path put every rck rise (or every fall) more than a UI after its main lobe in 2, 1 and 2 samples at typical, slow and fast, stopped ck_even and ck_odd in one slow sample at code 32, and left the even/odd spacing more than 50 ps off a UI in 11, 12 and 8 samples (worst 485 ps at typical). The nominal die is unaffected.

Cause: both gain stages saturate on either lobe, so the falling edge's return lobe (108 mV at the receiver input against a 171 mV main lobe at typical) drives the set detector past the tap as hard as the main lobe does. A few mV of input-referred mismatch in the 4u x 0.13u pairs, the 2u detector pairs and the tap resistors then decides which lobe trips the receiver. The even and odd comparators share one strobe code, so training cannot take out the duty error.

Fix: not yet found. The clock_mismatch bench and its three rows show the fault and stand in `signoff/pending`; the attempt so far is in `doc/attempts/clock_receiver_mismatch.md`.
