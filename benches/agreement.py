#!/usr/bin/env python3
"""The model's code and tuned corner against a lock and AC of the macro on transistors, at one corner."""

import frontend
import model
import tuned


def main():
    corner = frontend.Corner()
    image = model.compile_model(corner.folder)
    params = model.block_parameters(corner, image)
    predicted = model.wake(image, corner.folder, params)

    lock, fc_khz, _ = tuned.lock_and_corner(corner)

    print(f"model_code = {predicted['code']:.0f}")
    print(f"transistor_code = {lock.code}")
    print(f"model_fc_khz = {predicted['fc_khz']:.4f}")
    print(f"transistor_fc_khz = {fc_khz:.4f}")
    print(f"model_vc_lock_mv = {predicted['vc_lock_mv']:.4g}")
    print(f"transistor_vc_lock_mv = {lock.vc_lock_mv:.4g}")
    print(f"k_filter = {params['k_filter']:.5f}")
    print(f"code_diff = {abs(predicted['code'] - lock.code):.0f}")
    print(f"fc_diff_pct = {abs(predicted['fc_khz'] / fc_khz - 1) * 100:.4f}")


if __name__ == "__main__":
    frontend.bench_main("agreement", main)
