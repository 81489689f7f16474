"""The project's own checks on built layouts."""
