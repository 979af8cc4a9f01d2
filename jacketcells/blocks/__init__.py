"""Lock-in demodulator blocks"""
