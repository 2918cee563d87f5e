"""The converter's figures at the corner: those the loop model needs (step, lock point, span, dither) and its
slowest decision at a near tie (design review of release 1, R4).

Method: the tdc bench's own deck, benches/tdc_ramp.sp, with the dither edges in its pilot, with its search
and without its ramp (dither = 1, search = 1, ramp = 0). Its pilot is one transient of one conversion at phi = t(STOP) - t(START) = 0, START and STOP
from hc_retime on the regulated clock rail as in the loop, and three more START edges carrying dither
codes 1, 2, 3; its search bisects phi around arbiter 19's boundary by count (seven conversions over pred19 +- 4.8 ps) to within
0.1 ps. benches/tdc_post.py works the figures out of what the deck wrote:
    tdc_step_ps    W, the mean code width over the 40 arbiters' transitions phi_i (the phi above which
                   arbiter i decides START first, from the crossings of its two latch inputs)
    tdc_offset_ps  the lock point: the centre of code N/2, (phi_{N/2-1} + phi_{N/2})/2; 0 for an ideal
                   converter (code N/2 means START and STOP together)
    tdc_span_ps    phi_{N-1} - phi_0, the range of phi over which the code is off its end stops
    tdc_n          the converter's stages N (its end stops are codes 0 and N)
    tdc_dith1_lsb .. tdc_dith3_lsb   the delay of START by each dither code, over W (d/4 ideal)
    tdc_dither_error_lsb  the largest of |tdc_dith_d_lsb - d/4|; row review_case3_dither
    tdc_decide_ns  the slowest of arbiters 16..23 to decide after its STOP edge, in the search's last
                   conversion (within 0.1 ps of the code 19 / 20 boundary); row review_o5_decide
    tdc_tie_resid_ps  the searched boundary less the pilot's phi_19: the latch's own offset, which the
                   code widths from the crossings do not see (and the two passes' numerics)
    tdc_tie_in_bracket_ps  the search's bracket in the latch's own input difference A_19 - B_19 (0.2-2.9 ps
                   at the four corners on 2026-12-21, where phi's bracket was 0.1 ps: the search's numerics,
                   trtol 1, move the line delays that much from one conversion to the next)
The tdc bench measures the same pilot and, against a known ramp, the step and span of its rows.
A simulation that fails, a measure that finds nothing or a file the post cannot read raises
deck.DeckError, so the blocks bench exits non-zero.
"""

from benches import deck
from benches import tdc_post

DECK = "benches/tdc_ramp.sp"
RUN = "tdc"


def pilot_figures(name=RUN, search=True):
    """The figures above from one run of the deck's pilot with its dither edges, and its search if asked."""
    deck.run(DECK, name=name, params={"dither": 1, "search": int(search), "ramp": 0})
    try:
        values, _, errors = tdc_post.figures(deck.workdir(name))
    except (tdc_post.PostError, OSError) as error:
        raise deck.DeckError(f"{DECK} (pilot{' and search' if search else ''}) at {deck.corner_name()}: {error}") from error
    if errors:
        raise deck.DeckError(f"{DECK} (pilot{' and search' if search else ''}) at {deck.corner_name()}: {'; '.join(errors)}")
    figures = {
        "tdc_step_ps": values["trans_step_ps"],
        "tdc_offset_ps": values["offset_ps"],
        "tdc_span_ps": values["trans_span_ps"],
        "tdc_n": values["n_tdc"],
        "tdc_dith1_lsb": values["dith1_lsb"],
        "tdc_dith2_lsb": values["dith2_lsb"],
        "tdc_dith3_lsb": values["dith3_lsb"],
        "tdc_dither_error_lsb": values["dither_error_lsb"],
    }
    if search:
        figures |= {
            "tdc_decide_ns": values["decide_ns"],
            "tdc_tie_resid_ps": values["tie_resid_ps"],
            "tdc_tie_in_bracket_ps": values["tie_in_bracket_ps"],
        }
    return figures


def measure():
    return pilot_figures()
