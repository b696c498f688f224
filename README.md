# pindo

pindo is a radiation-tolerant library of footed and unfooted Clock Logic domino cells for the IHP SG13G2 PDK, running at 1.2 V on sg13_lv devices and following *Clock Logic Domino Circuits for High-Speed and Energy Efficient Microprocessor Pipelines*. The cells sit in the kit's 3.78 um rows, abut sg13g2_stdcell, and enclose every device on a dynamic node in a guard ring with wide spacing.

## Tools

The build needs the tools in the table below. The versions are those installed on the build machine.

| Tool                  | Version              | Use                                                 |
|-----------------------|----------------------|-----------------------------------------------------|
| Python                | 3.11                 | generator, characterisation and tests               |
| klayout, pytest       | see requirements.txt | Python packages, installed by `make` where missing  |
| Magic                 | 8.3                  | device generation in batch                          |
| ngspice               | 45                   | characterisation and benches                        |
| KLayout               | 0.30                 | the kit's DRC deck                                  |
| Netgen                | 1.5                  | LVS                                                 |
| Icarus Verilog        | 13.0                 | simulation of the routed block                      |
| OpenROAD-flow-scripts | under $FLOW_HOME     | place and route of the block                        |
| ihp-sg13g2            | under $PDK_ROOT      | the PDK                                             |
| signoff               | installed            | sign-off                                            |

The project needs the `signoff` command installed on the machine. Its last line is the verdict, and only SIGNOFF PASS counts as signed off. SIGNOFF OPEN means that every item that failed is on the pending list in signoff/pending.

## Commands

```
make          # build the library from source into build/ and refresh the committed views
make check    # tests, the own hold bench at fh, the taper study, the droop of the stacked cells,
              # the switch point of every cell, the charge-sharing study of pindo_domao22_1,
              # the precharge arcs of pindo_domao21u_1, the step study, signoff run signoff/pindo.toml,
              # then the kit table
```

`make` installs the Python packages that requirements.txt names with pip where they are missing, so a fresh
machine with the tools above needs no other step.

CI runs `bash .ci/run`.

## Layout

The repository is laid out as in the table below. GDS, extraction output, waveforms and routed results live under build/ and are never committed.

| Path                                | Contents                                                                                           |
|-------------------------------------|----------------------------------------------------------------------------------------------------|
| cells/NAME/                         | NAME.cdl (hand-written), NAME.py (placement recipe), NAME.lef and NAME.v (generated, committed)    |
| pindo/                              | Python package: tech.py, layout/, characterise/, benches/, views/                                  |
| rules/                              | hardening.toml and hardening_deck.py                                                               |
| lib/                                | pindo_tt_1p20V_25C.lib, pindo_ss_1p08V_125C.lib (generated, committed)                             |
| benches/                            | SPICE decks of the kit table (the fmax, hold and droop benches are in pindo/benches)               |
| block/                              | gen_hc8.py, hc8.v, ORFS config.mk and SDC, testbench                                               |
| signoff/                            | pindo.toml, pindo.limits.toml, pending                                                             |
| tests/                              | test_*.py, cases/ (inputs the project writes), fixtures/ (files from elsewhere), faults/ (patches) |
| doc/                                | design_review.rst, library.rst, datasheets/                                                        |
| Makefile, requirements.txt, .ci/run | build and test entry points                                                                        |

## Open items

Items that do not pass sign-off yet are listed in signoff/pending, one row each with its reason. Test cases that fail stay in the suite as listed misses in tests/misses.md, which does not fail CI. CI prints both lists.
