# kobnfc-doubler

kobnfc-doubler is a 13.56 MHz active voltage doubler for a batteryless NFC sensor tag on IHP SG13G2. It takes the tuned receive coil at its input pin, 1.2 to 1.6 V peak, and delivers up to 3.2 V on its output, with its own bias and self-start-up. A 1 nF pump capacitor couples the input to the switching node. The low-side NMOS N1 and the high-side PMOS P1, with a switched well, are driven by offset-controlled common-gate comparators that turn each switch on early and off early and hold it off against re-triggering, so that no charge flows back. Until the output can supply the comparators, a start-up block runs N1 and P1 as threshold-compensated diodes.

## Block diagram

```
            +------------------------------ kobnfc_doubler ------------------------------+
 vin ---+---| C_IN 1 nF --+-- vd                                                         |
        |   | 119 cap_cmim|                                                              |
 coil   |   |        +----+------------- core -----------------------+                   |
 and    |   |        | N1 (vd to vss)        P1 (vd to vout), well nw |----------+-- vout |
 tuning |   |        | cmp_n -> gn           cmp_p -> gp              |          |        |
 (bench)|   |        | gate hold (links, hold capacitors)             |          |        |
        |   |        +----^-------------^-------------^---------------+          |        |
        |   |             | ibn, ibp    | su, sub     | vgnr, vgpr               |        |
        |   |        +----+----+   +----+------------+-+                         |        |
        |   |        |  bias   |-->|     startup       |<------------ vout ------+        |
        |   |        +---------+   +-------------------+  isu, bok                        |
        |   +-----------------------------------------------------------------------------+
       vss                   on_n[1:0] off_n[1:0] on_p[1:0] off_p[1:0] (static)
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | input | coil input, 13.56 MHz, 1.2 to 1.6 V peak |
| vout | output | rectified output, up to 3.2 V; supplies the bias, comparators and start-up |
| vss | ground | N1 source, substrate |
| on_n1, on_n0, off_n1, off_n0 | static input | turn-on and turn-off offset codes of cmp_n, tied to vout (1) or vss (0) |
| on_p1, on_p0, off_p1, off_p0 | static input | the same for cmp_p |

RESULTS

## Set-up and use

Two commands do all the set-up on a fresh machine and run the work:

    make demo    # the doubler bench at the typical corner, 1.4 V peak and 1 mA; prints its figures
    make test    # what CI runs: the measurement tests, then signoff run on every configuration in signoff/

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), with ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. The last line of a `signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the list of open items, signoff/pending. `.ci/run` installs the Python packages (numpy, scipy, matplotlib, pytest from PyPI) and the Debian packages it uses, then calls `make test`.

For design work, `make doubler`, `make startup`, `make iq` and `make bias` run one bench at one corner (`CORNER=ss_hot`, and for the doubler `VDD=1.2 ILOAD=0.002`).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: kobnfc_doubler (top), core, cmp_n, cmp_p, bias, startup |
| benches/ | ngspice testbenches: doubler, startup, iq, bias |
| kobnfc/ | measurement code (PCE, charges, windows, settle test, t90) and the post-processing of the benches |
| tests/ | pytest tests of the measurement code, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked copy of the specification's limits, and the open items |
| doc/ | design review, design failures |
