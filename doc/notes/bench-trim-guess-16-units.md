# Benches: operating-point guesses for the 16-unit core

Every operating-point bench starts from the guesses in `bench/guess.spice`, and the trim bench voids a run in which any code leaves the running reference (VREF outside 1.0 to 1.4 V or more than 50 nA in the start-up). With the 16-unit core some mismatch samples fell into another state from the old guesses.

## Cause

The guesses were those of the 4-unit core (emitters at 0.43 and 0.48 V, SENSE at VDD - 0.95 V). The operating point at 27 C then converged for some samples and codes to VREF of 1.5 to 2.5 V or near 0 V, and the sweep continued from there. We found each case by rerunning its sample with the signoff deck and printing the sweep:

- fast corner, seed 21 (a sample run outside the rows): codes 1 and 9 void with the old guesses.
- typical, seeds 1, 21 and 29: void with a guess of RUN at VDD added, valid without it.
- dc bench, fast process at 2.7 V and 27 C: the operating point failed with both the emitters and SENSE at their new values (VDD - 0.78 V), and valid with either one alone.
- typical, seed 16: code 15 void from the guess of SENSE at VDD - 0.95 V, valid from VDD - 0.78 V.

No single guess served every case. Sweeping the hot half downward from 85 C or reloading the circuit before it did not help seed 16, and neither did `noopiter`, more gmin steps or more iterations.

## Fix

The emitter guesses follow the new operating point (0.47 and 0.52 V), and SENSE is guessed at VDD - 0.95 V through the parameter `guess_sense`. A code that leaves the running reference on the trim bench is swept again with SENSE guessed at VDD - 0.78 V, and only a code that fails from both guesses voids the run. The retry costs one more circuit load and sweep for that code.

Over 30 samples at typical no code needed the retry and the 30 runs took 2 min 56 s on the shared machine (37 s of CPU each). The nominal runs at the three corners are unchanged. Note that the box coefficient of a run moves by up to 0.5 ppm/C with the guess, because the trim bench's tolerance (reltol of 1e-4, about 0.1 mV on VREF) is close to the spread of VREF over temperature.
