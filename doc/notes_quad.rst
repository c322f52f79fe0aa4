Metal3 area on the gate crossing
--------------------------------

The first drawn quad failed DRC with two M3.d errors (Metal3 area under 0.144 um2) at the ends of
the GA and GB crossings, where a trunk only joins a Metal2 to Metal4 via stack and has no length.
Each trunk in ``layout/quad.py`` is now drawn at least 0.6 um long.

Wide-metal spacing that the kit's deck does not flag
----------------------------------------------------

The kit's KLayout deck, as signoff runs it, reports no M1.e or M2.e on two 1 um wide lines 0.2 um
apart over a 5 um run, on Metal1 and on Metal2. It reports M2.b, and nothing for Metal1. The deck
checks the metal against its own wide part with a shielded separation check, and the edges that
the wide part shares with its line block every measurement. ``layout/rules.py`` measures these
spaces with shielding off, and ``tests/test_rules.py`` holds it to known spaces. You must read
``layout/rules.py`` and not the DRC report for the wide-metal rules.

Quarter out of its common-centroid order
----------------------------------------

With the small device and the large device exchanged in one quarter only, DRC, LVS and
``layout/rules.py`` still pass, but ``doubler_only.spur_db_200`` on the extracted quad fell from
64.7 to 37.2 dB at ff_hot, under its 45 dB limit at all three corners. The DOUT and T2 tracks of
that quarter then run over the large device's drains and sources. The order is held by the
script, and the ``swapped_quarter`` fault keeps the spur row able to see such a slip.
