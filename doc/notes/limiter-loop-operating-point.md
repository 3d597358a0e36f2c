# Operating point of the limloop AC run

## Case

The limloop deck first solved its operating point from fixed node hints (.nodeset) taken at tt. At tt the four copies came out at 1.11 V to 1.37 V instead of the 1.44 V clamp, and with other sizes ngspice reported failed gmin and source stepping at slow_cold and carried on with a wrong solution. A later version that used `tran ... uic` with hints left over from the previous source resistance started with a charged tap capacitor and settled in a false clamp at 1.25 V.

## Cause

The limiter has more than one DC solution, since the core, the reference and the clamp all depend on each other, and fixed hints that are right at one corner steer the solver elsewhere at another. With uic the hints become initial conditions, and a wrong charge on the MIM divider stays for milliseconds.

## Fix

For each source resistance the deck clears every hint, ramps the source from 0 V in a 400 us transient from zero initial conditions, reads the settled node voltages, sets them as hints and only then solves the operating point for the AC run. The run at each corner now lands on the clamp (1.42 V to 1.45 V at 0.5 to 1 mA) and prints four phase margins.
