from kuntap import spice


def test_title_line_is_not_a_failure():
    log = "Circuit: * pdcp_transfer: charge against the P0-to-P8 error\n\nNo. of Data Rows : 120\n"
    assert spice.fatal_lines(log) == []


def test_errors_are_read():
    log = ("Circuit: * line bench\n"
           "Error: unknown subckt: x1 a b kt_nothing\n"
           "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08\n")
    assert len(spice.fatal_lines(log)) == 2
