# model: the misalignment sweep left out the trained trims

`make misalignment` on the CI run of commit 5bd5d4f stopped on its own check at slow: "the aligned window is 0.3229 UI here but 0.3197 UI in the run's log". The model bench judges both of its windows with each comparator's trained trim added to its offset, and at slow the logic trains every trim to 1, while the sweep built its figures at the width code alone. At typical and fast the trims are 0, so the two agreed there, and the check caught the difference at the first corner where a trim was not zero.

The sweep now reads trained_trim0 to trained_trim3 from the bench's log with the width code, fails on a log without them, and applies them as the bench does. The bathtub plot reads the same trims through the same reader.
