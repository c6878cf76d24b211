"""MASH 1-1-1 modulator, bit for bit as rtl/mash111.sv"""

WIDTH = 20
MASK = (1 << WIDTH) - 1
DITHER_SEED = 0xACE1
RESET_MODULUS = 8


class Mash:
    def __init__(self, nint, frac, seed=DITHER_SEED, reset_modulus=RESET_MODULUS):
        self.nint, self.frac = int(nint), int(frac)
        if not 0 <= self.frac <= MASK:
            raise ValueError(f"fraction {frac} does not fit in {WIDTH} bits")
        self.seed, self.reset_modulus = seed, reset_modulus
        self.reset()

    def reset(self):
        self.lfsr = self.seed
        self.acc = [0, 0, 0]
        self.carry1 = [0, 0]
        self.carry2 = [0, 0]
        self.carry3 = [0, 0]
        self.m = self.reset_modulus

    def _sums(self):
        dither = self.lfsr & 1
        sum1 = self.acc[0] + self.frac + dither
        sum2 = self.acc[1] + self.acc[0]
        sum3 = self.acc[2] + self.acc[1]
        return sum1, sum2, sum3

    def step(self):
        """Clock one div_clk edge and return the modulus registered at it."""
        sum1, sum2, sum3 = self._sums()
        carry1, carry2, carry3 = sum1 >> WIDTH, sum2 >> WIDTH, sum3 >> WIDTH

        # Cancel the quantization error of stages 1 and 2
        y = (self.carry1[1] + self.carry2[0] - self.carry2[1]
             + carry3 - 2 * self.carry3[0] + self.carry3[1])
        self.m = (self.nint + y) & 0xF

        # Clock the registers
        bit = (self.lfsr ^ self.lfsr >> 2 ^ self.lfsr >> 3 ^ self.lfsr >> 5) & 1
        self.lfsr = (bit << 15) | (self.lfsr >> 1)
        self.acc = [sum1 & MASK, sum2 & MASK, sum3 & MASK]
        self.carry1 = [carry1, self.carry1[0]]
        self.carry2 = [carry2, self.carry2[0]]
        self.carry3 = [carry3, self.carry3[0]]
        return self.m

    def sequence(self, count):
        return [self.step() for _ in range(count)]
