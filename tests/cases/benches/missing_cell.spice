* deliberately empty: a cell file without the iref subcircuit
