import probe


def test_admittance_agreement_just_past_the_tolerance():
    assert probe.consistent(100.0, 109.9)
    assert not probe.consistent(100.0, 110.1)
    assert probe.consistent(100.0, 90.1)
    assert not probe.consistent(100.0, 89.9)
    assert not probe.consistent(100.0, 200.0)
    assert not probe.consistent(0.0, 0.0)
