# Step bench found no step in a run that stepped

The first run of the step bench at typical stepped the bank at 661 ns, and the oscillator's blend followed, but the bench failed with "the drift tracker logged no step". Icarus pads a string chosen by a conditional operator to the width of the longer choice, so the harness printed "band_step   up from band 13", and the bench's pattern wanted a single space. The pattern now takes any run of spaces, and a test holds it to a padded line. The failure was reported as a failed run, not as a missing step that passed.
