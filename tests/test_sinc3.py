"""Tests of the model's sinc3 and the decimator bench's vectors"""

import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import decimator, sinc3  # noqa: E402

GAIN = 2 ** 21
WINDOW = 4 * 128


class Words(unittest.TestCase):
    def test_taps(self):
        taps = sinc3.taps()
        self.assertEqual(len(taps), 3 * 127 + 1)
        self.assertEqual(sum(taps), GAIN)

    def test_ones(self):
        words = sinc3.words([1] * WINDOW)
        self.assertEqual(len(words), 4)
        self.assertEqual(words[3], GAIN)
        self.assertTrue(all(word < GAIN for word in words[:3]))

    def test_zeros(self):
        words = sinc3.words([0] * WINDOW)
        self.assertEqual(words[3], -GAIN)
        self.assertTrue(all(word > -GAIN for word in words[:3]))

    def test_first_word(self):
        # Word 0 holds bits 0 to 124 on the taps (i + 1)(i + 2) / 2, which sum to 127 * 126 * 125 / 6
        self.assertEqual(sinc3.words([1] * 128)[0], 333375)

    def test_single_bit(self):
        # Word 3 ends at bit 508, where the newest tap is 1, and bit 126 is older than its last tap
        bits = [0] * WINDOW
        bits[508] = 1
        self.assertEqual(sinc3.words(bits)[3], -GAIN + 2)
        bits = [0] * WINDOW
        bits[126] = 1
        self.assertEqual(sinc3.words(bits)[3], -GAIN)

    def test_word_count(self):
        self.assertEqual(len(sinc3.words([1] * 124)), 0)
        self.assertEqual(len(sinc3.words([1] * 125)), 1)
        self.assertEqual(len(sinc3.words([1] * WINDOW, 2)), 2)
        with self.assertRaises(sinc3.Sinc3Error):
            sinc3.words([1] * 128, 2)

    def test_bad_values(self):
        with self.assertRaises(sinc3.Sinc3Error):
            sinc3.words([1, 0, 2] * 128)
        with self.assertRaises(sinc3.Sinc3Error):
            sinc3.bits_of([1, -1, 0])
        self.assertEqual(sinc3.bits_of([1, -1, -1]), [1, 0, 0])


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_round_trip(self):
        bits = [1, 0, 0, 1, 1]
        sinc3.write_bits(self.path / "bits.hex", bits)
        self.assertEqual(sinc3.read_bits(self.path / "bits.hex"), bits)

    def test_missing(self):
        with self.assertRaises(sinc3.Sinc3Error):
            sinc3.read_bits(self.path / "absent.hex")

    def test_garbled(self):
        for text in ("1\n0\nx\n", "1\n2\n", "", "10\n"):
            (self.path / "bits.hex").write_text(text)
            with self.assertRaises(sinc3.Sinc3Error, msg=repr(text)):
                sinc3.read_bits(self.path / "bits.hex")

    def test_words_hex(self):
        sinc3.write_words(self.path / "words.hex", [GAIN, -GAIN, -1])
        self.assertEqual((self.path / "words.hex").read_text().split(), ["200000", "600000", "7fffff"])
        with self.assertRaises(sinc3.Sinc3Error):
            sinc3.write_words(self.path / "words.hex", [2 ** 22])


class Bench(unittest.TestCase):
    def test_vectors(self):
        with tempfile.TemporaryDirectory() as folder:
            expected = decimator.write_vectors(folder, {"ones": [1] * WINDOW, "zeros": [0] * WINDOW})
            decimator.check_windows(expected)
            self.assertEqual((Path(folder) / "cases.txt").read_text(), "ones 4\nzeros 4\n")
            with self.assertRaises(decimator.BenchError):
                decimator.write_vectors(folder, {"short": [1] * 100})

    def test_windows_checked(self):
        with self.assertRaises(decimator.BenchError):
            decimator.check_windows({"ones": [0, 0, 0, GAIN - 1], "zeros": [0, 0, 0, -GAIN]})

    def test_needs_signoff_dir(self):
        environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        with mock.patch.dict(os.environ, environment, clear=True), mock.patch("sys.stderr"):
            self.assertEqual(decimator.main(), 1)

    def test_figure(self):
        self.assertEqual(decimator.figure("a\nfailures = 3\n", "failures"), 3)
        for output in ("failures = 3\nfailures = 0\n", "failures = x\n", ""):
            with self.assertRaises(decimator.BenchError):
                decimator.figure(output, "failures")


if __name__ == "__main__":
    unittest.main()
