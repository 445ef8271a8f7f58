* GMIN (S) far below the devices' own leakage: ngspice's default 1e-12 S would dominate it
.option gmin={{gmin}}