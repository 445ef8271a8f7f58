"""AWE-2 poles and residues played back in ngspice (a model no timing tool reads), beside the fine
ladder of the same line: the ngspice waveform of the pole–residue circuit must equal the model's
closed-form response, and both are compared with the ladder."""
from . import awe, moments
from .verify import LADDER, STEPS, ladder_cards
from ..errors import VewireError
from ..spice import deck, runner

CN = 1e-12          # F: node capacitance of each pole's RC (scales the VCCS gain and R to sane values)


def build(net, rs, cl, slew, ladder=LADDER):
    """The playback deck for the (single) load of a two-pin net, and the model's AWE-2 (poles, residues)."""
    pin = net.loads()[0]
    a = awe.awe2(moments(net, 1.0, 4, rs=rs, cl=cl).at(pin))
    if not a.ok[0]:
        raise VewireError(net.name, f"AWE-2 failed at {pin}: {a.why[0]}")
    p, k = a.poles[0].real, a.residues[0].real
    t0, stop = slew / 10, slew + 12 * float(-1 / p[0])
    text = deck.render("reduce_awe_playback.sp", net=net.name, pin=pin, slew=deck.num(slew), t0=deck.num(t0),
                       rs=deck.num(rs), cl=deck.num(cl), ladder=ladder, cn=deck.num(CN),
                       reference=ladder_cards(net.total_res(), net.ground_cap() + net.coupling_cap(), ladder),
                       ga=deck.num(k[0] * CN), ra=deck.num(-1 / (p[0] * CN)),
                       gb=deck.num(k[1] * CN), rb=deck.num(-1 / (p[1] * CN)),
                       step=deck.num(stop / STEPS), stop=deck.num(stop))
    return deck.Deck(f"awe_playback_{net.name}", text), p, k


def playback(net, rs=100.0, cl=10e-15, slew=100e-12):
    """{'spice': ngspice row (d_ref, d_awe, s_ref, s_awe), 'model': closed-form AWE-2 (d, s) with the
    ramp starting at the deck's t0} in seconds."""
    d, p, k = build(net, rs, cl, slew)
    row = runner.run_one(d).rows[0]
    return {"spice": row, "model": {"d": awe.delay50(p, k, slew, net.name), "s": awe.slew(p, k, 0.1, 0.9, slew)}}
