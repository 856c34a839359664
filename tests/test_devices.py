import pytest

from conftest import marked

PLACE = """\
set failed [catch {{mcml::nmos 0 0 2 {width} 0.13}} message]
puts "RESULT $failed"
puts "CHILDREN [llength [cellname list children scratch]]"
puts "MESSAGE $message"
"""


@pytest.fixture
def place(magic):
    def run(width):
        code, stdout, stderr = magic(PLACE.format(width=width))
        assert code == 0, stderr
        assert marked(stdout), stdout
        return marked(stdout) == ["1"], int(marked(stdout, "CHILDREN")[0]), marked(stdout, "MESSAGE")[0]

    return run


def test_nmos_refuses_narrow_finger(place):
    failed, children, message = place(0.295)
    assert failed
    assert "finger width 0.295 um is under the contacted minimum" in message
    assert children == 0


def test_nmos_places_finger_at_rule(place):
    failed, children, message = place(0.30)
    assert not failed, message
    assert children == 1
