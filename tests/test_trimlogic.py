import pytest

from nowcap.trimlogic import BenchError, parse_summary

LOG = """\
code -3: sel is 00000000000000000000000000000000, expected 00000000000000000010000000000000
ldo_trim_tb: codes 32 failures 3 unknowns 7
rtl/ldo_trim_tb.sv:58: $finish called at 680000 (1ps)
"""


def test_reads_failures_and_unknowns():
    assert parse_summary(LOG) == (3, 7)


def test_missing_summary_fails():
    with pytest.raises(BenchError, match="found 0"):
        parse_summary(LOG.splitlines()[0])


def test_two_summaries_fail():
    with pytest.raises(BenchError, match="found 2"):
        parse_summary(LOG + "ldo_trim_tb: codes 32 failures 0 unknowns 0\n")


def test_short_run_fails():
    with pytest.raises(BenchError, match="ran 31 codes"):
        parse_summary(LOG.replace("codes 32", "codes 31"))


def test_garbled_summary_fails():
    with pytest.raises(BenchError, match="found 0"):
        parse_summary(LOG.replace("failures 3", "failures x"))
