# Logic

## Registers

| Address | Name | Access | Reset |
|---|---|---|---|
| 0x00 | STATUS | R | 0 |

Other addresses read 0.

### Status bits

| Bit | Status |
|---|---|
| 0 | done |

## Verification

Not copied.
