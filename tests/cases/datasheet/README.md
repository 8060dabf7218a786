# wetcoil

wetcoil is a test macro.

## Results

Prose before the table stays.

<!-- results: written by make datasheet from the run named below -->
old table
<!-- end of results -->

Prose after the table stays.

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | one domain |
