* extracted renflo_core stands here
