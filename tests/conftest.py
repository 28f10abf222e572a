import pytest


class FakeRun:
    """Stands in for subprocess.run of ngspice: keeps each deck and answers with the given exit codes and logs."""

    def __init__(self, outcomes):
        self.outcomes = list(outcomes)
        self.decks = []

    def __call__(self, command, cwd, capture_output, text):
        with open(command[-1]) as handle:
            self.decks.append(handle.read())
        code, log = self.outcomes.pop(0)
        return type("Result", (), dict(returncode=code, stdout=log, stderr=""))()


@pytest.fixture
def fake_run():
    return FakeRun
