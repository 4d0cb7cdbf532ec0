# ==========================================================================
# tap.py  body tie rails
# ==========================================================================

RAIL_WIDTH = 480


def tap_half(kit):
    rule = kit.rule
    return rule("licon_size") // 2 + rule("diff_enclose_licon_end")


def tap_rail(cell, left, right, middle, polarity):
    """A met1 rail over a tap across the full width, p+ for VSS and n+ for VDD."""
    kit, rule = cell.kit, cell.kit.rule
    half = RAIL_WIDTH // 2
    contact = rule("licon_size")
    tap_size = tap_half(kit)
    # taps of neighbouring cells keep the diffusion spacing between them
    inset = max(kit.snap(-(-rule("diff_spacing") // 2)), rule("implant_enclose_diff"))
    if polarity == "n":
        inset = max(inset, rule("nwell_enclose_ntap"))
    tap = cell.rect("tap", left + inset, middle - tap_size, right - inset, middle + tap_size)
    implant = "nsdm" if polarity == "n" else "psdm"
    grow = tap_size + rule("implant_enclose_diff")
    cell.rect(implant, left, middle - grow, right, middle + grow)
    cell.rect("li", tap.left, middle - contact // 2, tap.right, middle + contact // 2)

    # contacts placed symmetrically so that a rotated neighbour row lands on the same spots
    center = (left + right) // 2 // kit.grid * kit.grid
    reach = tap.width() // 2 - rule("tap_enclose_licon") - contact // 2
    step = contact + rule("mcon_spacing")
    count = max(0, reach // step)
    for index in range(-count, count + 1):
        x = center + index * step
        cell.rect("licon", x - contact // 2, middle - contact // 2, x + contact // 2, middle + contact // 2)
        cell.rect("mcon", x - contact // 2, middle - contact // 2, x + contact // 2, middle + contact // 2)
    return cell.rect("met1", left, middle - half, right, middle + half)
