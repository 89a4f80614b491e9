# blk_summer: the bench's vs servo has no pole and oscillates in a transient

**Seen:** the model's rectification term is fitted from the summer block bench's circuit run
large-signal (10 MHz-class carriers, transient). With bench/blk_summer.sp's servo on the quad's
source (an ideal amplifier of gain 300 that holds the core's output common mode at vcm) left
active, the transient oscillated: the servo has no pole, and the quad's source node with its
capacitance closes a loop that an operating point and an AC run never exercise.

**Cause:** the servo was written for the bench's operating point and AC runs only, where a
pole-free ideal gain is harmless.

**Fix:** the large-signal deck that meas/modelbench.py builds from bench/blk_summer.sp's text
holds vs at its operating point after the `op` (the servo's output frozen), which the gate
response does not need (V1 and V2 in phase move the output common mode only at second order).
bench/blk_summer.sp itself is unchanged and stays an op/AC bench; a transient on it needs the same
hold or a pole in the servo (design notes, model: the followers' rectification).
