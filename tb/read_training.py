import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer, ValueChange

from dqslice import model
from dqslice.prbs import prbs7
from tb import runner
from tb.stream import WORD_BITS, DqStream, prbs7_clean_rows, unpack, word_tables

PRBS = prbs7(127)
MARGIN = 16         # words left in the buffer when the bench wakes to refill it


def unsigned(handle):
    value = handle.value
    return int(value) if len(handle) == 1 else value.to_unsigned()


def field(value, index, width):
    return (value >> (index * width)) & ((1 << width) - 1)


def parameter(handle, name):
    try:
        return int(getattr(handle, name).value)
    except AttributeError as error:
        raise RuntimeError(f"rd_train has no parameter {name}") from error


class Bit:
    """The model's decisions for one DQ bit, with its own skew and slicer offsets.

    A delay sweep asks for every code of one boost, VREF, swap and pattern in turn, so the second
    code asked for in such a group decides the whole group at once. The log holds the settings
    in the order that rd_train drove them.
    """

    def __init__(self, blocks, channel, skew, offset, marker):
        self.blocks = blocks
        self.channel = channel
        self.skew = skew
        self.offset = tuple(offset)
        self.marker = marker
        self.decided = {}            # setting -> (word table, clean PRBS7)
        self.groups = set()
        self.tables = {}
        self.log = []

    def decide(self, setting):
        boost, vref, code, swap, pattern = setting
        group = (boost, vref, swap, pattern)
        codes = np.arange(self.blocks.dqs.codes) if group in self.groups else np.array([code])
        self.groups.add(group)
        bits = PRBS if pattern == "prbs" else self.marker
        decisions = model.sweep_decisions(self.blocks, self.channel, boost, vref, codes, swap, bits,
                                          skew=self.skew, offset=self.offset)
        clean = prbs7_clean_rows(decisions) if pattern == "prbs" else np.zeros(codes.size, dtype=bool)
        for index, table, good in zip(codes, word_tables(decisions), clean):
            self.decided.setdefault((boost, vref, int(index), swap, pattern), (table, bool(good)))

    def table(self, setting):
        if setting not in self.tables:
            if setting not in self.decided:
                self.decide(setting)
            self.tables[setting], clean = self.decided[setting]
            boost, vref, code, swap, pattern = setting
            if pattern == "prbs":
                self.log.append([boost, vref, swap, code, clean])
        return self.tables[setting]


def final_outputs(dut, count, code_width):
    value = {name: unsigned(getattr(dut, name))
             for name in ("dqs_code", "dqs_swap", "boost", "vref", "bit_fail", "slip_fail", "byte_fail",
                          "timeout", "bit_clipped", "bit_width", "bit_height", "byte_width")}
    return {
        "dqs": value["dqs_code"], "swap": value["dqs_swap"],
        "boost": [field(value["boost"], index, 3) for index in range(count)],
        "vref": [field(value["vref"], index, 6) for index in range(count)],
        "byte_fail": value["byte_fail"], "timeout": value["timeout"], "byte_width": value["byte_width"],
        "bit_fail": [field(value["bit_fail"], index, 1) for index in range(count)],
        "slip_fail": [field(value["slip_fail"], index, 1) for index in range(count)],
        "clipped": [field(value["bit_clipped"], index, 1) for index in range(count)],
        "width": [field(value["bit_width"], index, code_width + 1) for index in range(count)],
        "height": [field(value["bit_height"], index, 7) for index in range(count)],
    }


@cocotb.test()
async def read_training(dut):
    await runner.play(dut, run, "training did not finish within the cycle limit")


async def run(dut, case, result):
    blocks = model.load(case["blocks"])
    train = dut.train
    count = parameter(train, "DQ")
    if count != len(case["dq"]):
        raise RuntimeError(f"rd_train has {count} DQ bits, the case {len(case['dq'])}")
    dqs_wait = parameter(train, "DQS_WAIT")
    code_wait = parameter(train, "CODE_WAIT")
    code_width = parameter(train, "CODE_WIDTH")
    marker_word = parameter(train, "MARKER")
    depth = parameter(dut, "DEPTH")
    period_ps = parameter(dut, "PERIOD_PS")
    marker = unpack(marker_word)
    limit = int(case["cycles"])

    bits = [Bit(blocks, case["channel"], entry["skew"], entry["offset"], marker) for entry in case["dq"]]
    streams = [DqStream(entry["phase"], seed=1000 + index) for index, entry in enumerate(case["dq"])]
    for stream, entry in zip(streams, case["dq"]):
        stream.hold(entry.get("hold"))

    async def cycles(count):
        """Wake at the falling edge `count` cycles on, with one timer rather than a wake an edge."""
        await Timer(count * period_ps - period_ps // 4, unit="ps")
        await FallingEdge(dut.clk)

    # RESET
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.rx_valid.value = 0
    dut.words.value = 0
    await FallingEdge(dut.clk)
    await cycles(4)
    dut.rst_n.value = 1

    # STROBE STOPPED
    # Without DQS the deserialiser's divided clock stops, so no word ever arrives.
    if case.get("dqs_stopped"):
        dut.start.value = 1
        await cycles(1)
        dut.start.value = 0
        ending = Timer(limit * period_ps, unit="ps")
        fired = await First(RisingEdge(dut.done), ending)
        await FallingEdge(dut.clk)
        result.update(final_outputs(dut, count, code_width))
        result["finished"] = fired is not ending and bool(unsigned(dut.done))
        result["cycles"] = unsigned(dut.edges)
        return

    # TRAINING
    # The bench wakes when a code output moves, or to refill the buffer, always at a falling edge:
    # `edges` rising edges have passed, and the next word is read at edge `edges + 1`. Each write
    # fills the whole buffer, DEPTH words from that edge on.
    watched = [dut.dqs_code, dut.dqs_swap, dut.boost, dut.vref, dut.slip, dut.marker_ack, dut.done]
    settings = [None] * count
    filled = 0          # last edge whose word is in the buffer and still right
    dut.rx_valid.value = (1 << count) - 1
    dut.start.value = 1
    started = False
    while True:
        edge = unsigned(dut.edges)
        if edge >= limit:
            break
        dqs, swap, boost, vref, slip, ack, done = (unsigned(handle) for handle in watched)
        if started and done:
            break
        if edge >= 1 and not started:
            dut.start.value = 0
            started = True
        pattern = "marker" if ack else "prbs"

        following = edge + 1
        moved = False
        for index, bit in enumerate(bits):
            setting = (field(boost, index, 3), field(vref, index, 6), dqs, swap, pattern)
            previous = settings[index]
            if setting != previous:
                if previous is not None and previous[4] != pattern:
                    latency = code_wait + 1    # counted from the edge that first sees marker_ack
                elif previous is None or setting[:2] == previous[:2]:
                    latency = dqs_wait
                else:
                    latency = code_wait
                streams[index].set_stream(bit.table(setting), following, latency)
                settings[index] = setting
                moved = True
            if (slip >> index) & 1:
                streams[index].slip(following, dqs_wait)
                moved = True

        if moved or filled - edge <= MARGIN:
            words = np.stack([stream.words(following, depth) for stream in streams], axis=1)
            words = np.roll(words.astype("<u2"), (following - 1) % depth, axis=0)
            dut.words.value = int.from_bytes(words.tobytes(), "little")
            filled = following + depth - 1

        # a slip is a one-cycle pulse that may repeat, so look again at the next edge
        wait = 1 if slip or not started else filled - edge - MARGIN
        await First(ValueChange(dut.watch), Timer(wait * period_ps - period_ps // 4, unit="ps"))
        await FallingEdge(dut.clk)

    result.update(final_outputs(dut, count, code_width))
    result["finished"] = started and bool(unsigned(dut.done))
    result["cycles"] = edge

    # MARKER ALIGNMENT
    # Each DQ's final word boundary, read against the marker at the final codes.
    aligned, phases = [], []
    for index, (bit, stream) in enumerate(zip(bits, streams)):
        table = bit.table((result["boost"][index], result["vref"][index], result["dqs"], result["swap"],
                           "marker"))
        phase = stream.latest()[1]
        aligned.append(bool(table[phase % table.size] == marker_word))
        phases.append(phase)
    result["aligned"] = aligned
    result["phase"] = phases
    result["log"] = [bit.log for bit in bits]
