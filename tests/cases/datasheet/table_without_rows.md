# iref

The run stopped before the specification's benches.
