Planted fault that moves the model
==================================

Question: does a slip in a circuit that the model reads turn a passing row into a failing one and
move a figure of the model?

The fault is ``tests/faults/input_coupling_stray_zero.patch``: the output buffer's input coupling
``XCi`` typed as ``w=11u l=110u`` instead of ``l=11u``, about 1.9 pF for 0.19 pF. The high-pass
that it forms with the preamplifier's gate then sits far below the band, so the buffer passes f0
with more gain than 2f0. The doubler part of the model carries the quad's f0, 2f0 and 3f0 through
the output chain's simulated current gain, so it sees the same slip.

Runs: ``signoff sim`` of ``outbuf_gain`` at tt, ss_cold and ff_hot, and of the model's doubler
part at tt, each with a copy of the configuration whose ``outbuf`` cell is the patched file
(extracted ``quad``). The figures without the fault at ss_cold and ff_hot are from the CI run of
commit a2f822f, whose buffer is the same.

.. list-table::
   :header-rows: 1

   * - Figure
     - Without the fault
     - With the fault
   * - ``preamp_f0_gain`` (dB, at most 0), tt / ss_cold / ff_hot
     - -2.37 / -1.84 / -2.65
     - +0.88 / +1.01 / +0.71, missed
   * - ``chain_f0_gain`` (dB, at most 0), tt / ss_cold / ff_hot
     - -0.37 / -0.06 / -0.57
     - +0.90 / +1.05 / +0.86, missed
   * - ``model.doubler_spur_out_worst_db`` at tt (worst of 200 draws at the load)
     - 24.89
     - 23.46

Decision: the fault stands in ``signoff/chirp.toml`` with ``fails = "spec:preamp_f0_gain"``,
because ``outbuf_gain`` is the shortest bench that it fails. The model's figure moves by 1.4 dB.
No row bounds that figure, so signoff does not judge the move. This record is what shows it.
