import numpy as np

CODES = 16
MID_CODE = 8


class Column:
    """Decision of one trimmed sense amplifier during the calibration search.

    A higher code adds capacitance on SN, so SN is slower to fall and more likely to
    resolve high (decision 1). The half unit sits on SNB and pulls the other way.
    At code c with the half unit on, the decision is 1 when

        offset + trim(c) - half * step + noise > 0,   trim(c) = step * (c - 8)

    and after the search, with the half unit off, the column is left with
    residual(c) = offset + trim(c).
    """

    def __init__(self, offset_mv, step_mv, half=0.5, noise_uv=100.0, seed=0):
        self.offset_mv = float(offset_mv)
        if np.ndim(step_mv) == 0:
            self.trim_table_mv = float(step_mv) * (np.arange(CODES) - MID_CODE)
        else:
            table = np.asarray(step_mv, dtype=float)
            if table.shape != (CODES,):
                raise ValueError(f"a per-code trim needs {CODES} offsets, got {table.shape}")
            if table[MID_CODE] != 0.0:
                raise ValueError("per-code trim offsets are counted from mid-code, so code 8 must be 0")
            if np.any(np.diff(table) <= 0.0):
                raise ValueError("the trim offset must rise with the code")
            self.trim_table_mv = table
        # The half unit is half of the weight-1 unit, which is the step from code 8 to 9.
        self.step_mv = float(self.trim_table_mv[MID_CODE + 1] - self.trim_table_mv[MID_CODE])
        self.half = float(half)
        self.noise_mv = float(noise_uv) / 1000.0
        self.rng = np.random.default_rng(seed)

    def trim_mv(self, code):
        return float(self.trim_table_mv[code])

    def residual_mv(self, code):
        return self.offset_mv + self.trim_mv(code)

    def margin_mv(self, code):
        """Noise-free input of the comparison at a trial code, with the half unit on."""
        return self.residual_mv(code) - self.half * self.step_mv

    def decision(self, code):
        noise_mv = self.rng.normal(0.0, self.noise_mv) if self.noise_mv > 0.0 else 0.0
        return int(self.margin_mv(code) + noise_mv > 0.0)

    def target_code(self):
        """Code a correct search ends on: the highest code whose comparison is not positive, else 0."""
        low = [code for code in range(CODES) if self.margin_mv(code) <= 0.0]
        return max(low) if low else 0

    def accepted_codes(self, sigmas=3.0):
        """Target code, and each neighbour that noise can reach.

        Noise that flips the comparison at the target code ends the search one code lower,
        and at the code above it one code higher, so a neighbour counts when that comparison
        lies within the given number of noise sigmas of zero.
        """
        target = self.target_code()
        codes = {target}
        window_mv = sigmas * self.noise_mv
        if target > 0 and abs(self.margin_mv(target)) < window_mv:
            codes.add(target - 1)
        if target < CODES - 1 and abs(self.margin_mv(target + 1)) < window_mv:
            codes.add(target + 1)
        return codes

    def nearest_code(self):
        """Code with the smallest |residual|, which the search reaches when half is 0.5 and the steps are even."""
        return min(range(CODES), key=lambda code: abs(self.residual_mv(code)))
