from covet import cli
from covet.judge import reference_round
from covet.progress import Progress


class Pool:
    decks_run = 7
    cache_hits = 3
    load_share = 0.41


def test_progress_names_phase_and_counts(capsys):
    Progress(Pool(), "dfxtp_1 tt_025C_1v80")("search round 4", 120, 9, "searches")
    line = capsys.readouterr().err.strip()
    assert line.startswith("dfxtp_1 tt_025C_1v80 search round 4: 120 cases run, 9 searches open (7 decks run, "
                           "3 from the cache, ")


def test_summary_of_a_run_that_simulated():
    assert cli.summary(Pool()) == "7 decks run, 3 from the cache, model loading 41 % of simulator time"


def test_summary_of_a_cached_run():
    pool = Pool()
    pool.decks_run = 0
    pool.load_share = float("nan")
    assert cli.summary(pool) == ("all 3 decks came from the cache, so every figure comes from the runs "
                                 "that made them")


class Judge:
    transients = 0

    def simulate(self, requests):
        assert not requests
        return []


def test_reference_round_reports_its_phase():
    calls = []
    assert reference_round(Judge(), [], lambda *args: calls.append(args)) == (2, {})
    assert calls == [("reference delays", 0, 0), ("reference delays at a fine step", 0, 0)]
