Design failures
===============

Each entry is a failure met while the oscillator was designed, with its cause and its fix. A missed limit of the specification also has one entry for each design attempt at it, with the figure that attempt reached.

