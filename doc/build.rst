Build steps
===========

Every view of the block is built by ``make`` from the design file
``designs/classf_driver.toml`` and the committed files beside it. You run the
steps from the repository root. ``make`` on its own runs the steps of the
first table in order, and ``make test`` runs the test suites on what it built.

========================  ===================================================
Step                      What it does
========================  ===================================================
``make venvs``            creates ``.venv`` (the tool and the tests) and
                          ``.venv-gen`` (hdl21 and ihp-hdl21, which pin their
                          own pydantic)
``make theory``           prints the theory's acceptance table and writes its
                          plots to ``build/theory/``
``make sizing``           sizes the driver into
                          ``build/sizing/classf_driver.json`` on the pair, L3
                          scale, gate shunt and clamp of the committed choice
                          file and the wiring of the back-annotation file
``make netlist``          writes the ``classf_core`` netlist, the four spiral
                          cells and the ``classf_driver`` netlist from the
                          record
``make layout``           draws the core, the spiral cells with their shields
                          and the whole driver, and a picture of the driver
``make extract``          extracts the spiral cells and the driver with the
                          project's own extraction and prints the capacitance
                          of every RF node beside what the sizing assumed,
                          and M and k of every pair of spirals as drawn
``make lindcheck``        derives the ``lind`` of every inductor line of every
                          written netlist again from its own geometry and
                          fails on a difference over 0.1 %
``make shield``           runs the shield check on the spiral cells and the
                          driver
``make op``               prints the schematic's operating point at tt
``make drivecheck``       stops the build when the drive file is missing,
                          garbled or closed on other inputs
``make test``             runs the pytest suites in parallel (one worker per
                          core, or ``TEST_JOBS=N``) and names the five slowest
``make signoff``          runs ``signoff run signoff/classf_driver.toml``
========================  ===================================================

The steps below write committed files or long tables and run outside CI. They
form one loop: when the extraction moves, you run them in this order until no
value of the back-annotation moves by more than 10 %.

========================  ===================================================
Step                      What it does
========================  ===================================================
``make backannotate``     writes the extracted wiring of every RF node and
                          the coupling of every pair of spirals into
                          ``designs/classf_driver.wiring.toml``
``make choose``           judges the three leading pairs on their own layout
                          and extraction with the drive closed, sizes the
                          clamp, tries the L3 scales and the gate shunt, and
                          writes ``designs/classf_driver.choice.toml`` with the
                          net-row margins of the faults
``make drive``            closes the source EMF on the extracted driver at tt
                          and writes ``designs/classf_driver.drive.toml``
``make floorplan``        lays the driver out in every spiral orientation and
                          writes the couplings and the terminations at tt of
                          each into ``build/floorplan/table.txt``
``make losses``           splits the extracted driver's loss at equal gate
                          amplitude into ``build/losses/table.txt``
``make characterise``     runs the long form of the transient at every locked
                          corner into ``build/characterise/table.txt``
``make spread``           runs the short transient with every spiral's
                          inductance 5 % low and high at the low-C corners
``make crossings``        runs the core's dc bench over the full grid of
                          corners, temperatures and supplies
``make bench``            times the theory sweeps and ``gorharmonic size``
========================  ===================================================

Each committed file names its generator on its first line and is checked
entry by entry before its digests are compared. A garbled, negative,
non-finite or unknown entry stops the sizing or the bench with the file and
the entry named (exit status 2). A well-formed file made for other inputs is
reported as stale, with the step that renews it: ``make choose`` for a
choice made for another design or back-annotation file, and ``make drive``
for a drive closed on another choice or on other gate values of the record.
