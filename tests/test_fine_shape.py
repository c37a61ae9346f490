import glob
import json
import os
import re
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import fine_shape  # noqa: E402

FILES = sorted(glob.glob(os.path.join(ROOT, "tests", "cases", "corners", "*.json")))


def rtl_table(name):
    with open(os.path.join(ROOT, "rtl", "fine_linear.sv")) as handle:
        text = handle.read()
    body = re.search(rf"function automatic logic \[\d+:0\] {name}\(.*?endfunction", text, re.S).group(0)
    return [int(v) for v in re.findall(rf"{name} = \d+'d(\d+);", body)]


class Slopes(unittest.TestCase):
    def test_rtl_holds_the_corners_slopes(self):
        self.assertEqual(len(FILES), 5)
        slopes = fine_shape.slopes(fine_shape.shape(FILES))
        self.assertEqual(rtl_table("slope"), slopes)
        self.assertEqual(rtl_table("start"), [sum(slopes[:r]) for r in range(8)])
        self.assertEqual(rtl_table("recip"), [round(2 ** 20 / x) for x in slopes])

    def test_known_quadratic(self):
        # a node whose step grows linearly from 0.8 to 1.2 of its mean, F = 0.8 c + 0.2 c^2 / 128: region 0
        # ends at code 19.03 (76.1 quarter codes) and region 7 starts at 114.43 (54.3)
        s = fine_shape.slopes([0.2 / 128, 0.8, 0.0])
        self.assertEqual(sum(s), 512)
        self.assertAlmostEqual(s[0], 76.1, delta=1.0)
        self.assertAlmostEqual(s[7], 54.3, delta=1.0)
        # the other way round the regions shrink instead of grow
        s = fine_shape.slopes([-0.2 / 128, 1.2, 0.0])
        self.assertAlmostEqual(s[7], 76.1, delta=1.0)

    def test_garbled_file_fails(self):
        with open(FILES[0]) as handle:
            params = json.load(handle)
        del params["dco"]["fine"][0]["binary"]["df_hz"][-1]
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cut.json")
            with open(path, "w") as handle:
                json.dump(params, handle)
            with self.assertRaises(ValueError):
                fine_shape.shape([path])
        with self.assertRaises(ValueError):
            fine_shape.shape([])


if __name__ == "__main__":
    unittest.main()
